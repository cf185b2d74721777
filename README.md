# squall-sampler

squall-sampler is a 4-bit, 200 MS/s sub-sampling flash ADC for SKY130. It digitizes a band at 811 MHz directly, with no mixer, for the baseband of an impulse-radio receiver. The input is sampled at a quarter of its frequency (m = 4), so an 809.375 MHz tone appears at 9.375 MHz in the output codes.

The track-and-hold carries the design. Its PMOS source follower restores its own gain with a small extra device driven from the opposite half, and small replica followers bias the follower's n-well, as in "A sub-sampling 4-bit 1.056-GS/s flash ADC with a novel track and hold amplifier for an IR-UWB receiver" (section 3.1). Behind it sit a resistor ladder, 17 source-degenerated preamplifiers of gain 1.4 to 1.7 (two of them dummies), 15 StrongARM latches and a bubble-correcting encoder.

The track-and-hold's distortion at 809 MHz is not set by its switch (Ron x Cs is about 17 ps at slow, and a third less moves SFDR by 0.2 dB). The comparator array loads each follower output with about 800 fF, so the follower slews in track and lags the hold node by up to 0.25 V when the sample is taken. As it recovers in hold, its gate charge moves onto the hold capacitor. A capacitor from each hold node to the opposite output takes most of that charge back, and the clock generator leaves 1.2 ns of track even at slow, so that the lag no longer depends on the sample before. The design failures (`doc/failures.rst`) give the runs that found this, one lever at a time.

```
            CLK ──> clkgen ──┬─ trk, trk_b (switch, dummy) ──────────┐
                             ├─ lat (latch clock) ───────────────┐   │
                             └─ enc_clk (CLK inverted) ──────┐   │   │
 INP,INN ─> tha (switch+dummy, Cs, self-biased PMOS follower, │   │   │
            replica well bias) ─ OUTP,OUTN ─> 17 x preamp ──> 15 x latch ─ t[15:1] ─> encoder (SV) ─> D[3:0]
 VREFP,VREFN ─> ladder (16 x res_high_po) ─ taps ───┘
 IBIAS ─> bias (mirrors for tha, preamp tails)
```

## Results

The track-and-hold below is the one drawn in `layout/tha.py` and extracted by Magic (capacitance only), and every other block is its schematic. The figures are those of `.ci/run` on a clean clone of commit fc5be97, which ran `signoff run signoff/squall.toml` at the sign-off corners typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high) and fast (ff, 1.89 V, 85 C, res and cap low), and at the project's own corner fs (fs, 1.8 V, 27 C). Figures with a sample count come from fixed-seed mismatch runs. The verdict was SIGNOFF OPEN, with 40 of 41 rows and the 4 planted faults passed: the one row that failed is in `signoff/pending`. `signoff run signoff/tha.toml` in the same run ended with SIGNOFF PASS. signoff's table marks these rows "on the schematic", and its notes name every block but tha as simulated from its SPICE netlist. The datasheet, `doc/datasheet.rst`, holds every row with its source.

| Row | Limit | typical | slow | fast | fs | Bench |
|---|---|---|---|---|---|---|
| SNDR, 809.375 MHz full scale, 64 samples | at least 21 dB (23 dB stretch) | 24.89 dB | 24.92 dB | 24.27 dB | 24.82 dB | converter |
| Total power, with ladder and clock drivers | at most 9 mW at typical | 6.02 mW | 5.26 mW | 6.77 mW | 5.96 mW | converter |
| Track-and-hold SFDR at the held output | at least 40 dB (48 dB stretch) | 55.62 dB | 53.32 dB | 51.15 dB | 48.50 dB | tha |
| Follower small-signal gain | at least 0.95 | 0.992 | 1.001 | 0.981 | 0.992 | follower |
| Follower and well bias start-up | at most 2000 ns at slow | | 230 ns | | | startup |
| Comparator offset sigma, channel 8, 20 samples | at most 8 mV | 5.84 mV | 5.90 mV | 6.13 mV | | statics |
| DNL from the model, worst of 20 samples | at most 0.65 LSB | 0.526 LSB | | | | statics |
| INL from the model, worst of 20 samples | at most 0.5 LSB | 0.424 LSB | | | | statics |
| Model SNDR against transistor SNDR | within 1.5 dB | 0.76 dB | | | | model |
| Encoder bench failures, unknown outputs after reset | none | 0 and 0 | | | | encoder |
| Encoder setup and hold slack, slow and fast Liberty | at least 0 | 0.58 and 0.45 ns | | | | encoder_flow |
| Encoder routing violations | none | 0 | | | | encoder_flow |

The design's own rows, from the reviews of its plan and of the first converter:

| Row | Limit | typical | slow | fast | fs | Bench |
|---|---|---|---|---|---|---|
| Follower gain | 0.97 to 1.03 | 0.992 | 1.001 | 0.981 | 0.992 | follower |
| Loop gain of the cross-coupling | below 0.1 | 0.083 | 0.074 | 0.089 | 0.091 | follower |
| n-well to output difference at the operating point | at most 30 mV | 0.56 mV | 0.44 mV | 0.69 mV | 0.76 mV | follower |
| Current source Vsd - Vdsat over a full-scale cycle | at least 50 mV | 523 mV | 268 mV | 764 mV | 651 mV | tha |
| Extra device Vsd - Vdsat over a full-scale cycle | at least 50 mV | 409 mV | 162 mV | 649 mV | 533 mV | tha |
| Held output movement after the latch edge, with kickback | at most 12.5 mV | 5.01 mV | 1.63 mV | 3.80 mV | 3.07 mV | converter |
| Largest distance of a held sample from a threshold that its code crosses wrongly | at most 12.5 mV | 0.68 mV | 0.28 mV | 5.65 mV | 6.01 mV | converter |
| Latency, codes against an ideal quantization of the held samples | exactly 2 cycles | 2 | 2 | 2 | 2 | converter |
| Last comparator decision before trk rises | at least 0.2 ns | 0.58 ns | 0.43 ns | 0.45 ns | 0.45 ns | converter |
| Delay from the latch edge to a thermometer bit, within the encoder's input delays | 0.15 to 1.25 ns | 0.24 to 0.32 ns | 0.33 to 0.85 ns | 0.19 to 0.28 ns | 0.24 to 0.37 ns | converter |
| Largest comparator threshold error, no mismatch | at most 12.5 mV | 1.59 mV | 4.75 mV | 0.67 mV | 10.03 mV | ladder |
| DNL and INL from the model, trip points with no mismatch | at most 0.25 LSB | 0.001 and 0.001 | 0.003 and 0.004 | 0.016 and 0.022 | 0.071 and 0.096 | ladder |
| Ladder LSB | 49 to 51 mV | 49.75 mV | 49.78 mV | 49.72 mV | 49.75 mV | ladder |
| Preamplifier gain at thresholds 1, 8 and 15 | 1.8 to 2.2 | 1.56 to 1.57, not met | 1.56 to 1.57, not met | 1.42 to 1.45, not met | 1.52 to 1.68, not met | ladder |
| Hold window, trk fall to trk rise | 3.2 to 4.2 ns | 3.43 ns | 3.82 ns | 3.24 ns | 3.34 ns | clkgen |
| enc_clk rise after CLK's fall | 0 to 500 ps | 103 ps | 140 ps | 87 ps | 93 ps | clkgen |
| n-well to output difference at the end of start-up | at most 30 mV | | 1.32 mV | | | startup |
| Output common mode less input common mode at the end of start-up | 300 to 700 mV | | 667 mV | | | startup |
| Track-and-hold SFDR in each of 4 mismatch samples, 810 MHz | at least 40 dB | | 51.17 dB | | | tha_mismatch |

One row is not met, and it stands in `signoff/pending`: the preamplifier gain is 1.42 to 1.68 instead of the 2 that the specification names. Larger loads with bleeders reach gain 2, but the preamps then still remember the tracking swing at the latch edge, and narrower inputs or more tail current move the thresholds at fs, as the design failures describe. After these three recorded attempts the row is out of reach with this preamplifier. The SNDR stretch row is met at every corner, and so is the SFDR stretch row, at 48.50 dB or more.

The converter deck now starts with CLK high, so that its operating point is solved in track. Started in hold, as in earlier runs, the floating hold nodes began near ground and the extra devices' gate bias recovered through the whole record, which cost 0.04 dB (fs) to 2.1 dB (typical) of SNDR (the design failures give the details). Every converter figure above comes from the corrected deck.

The `make yield` run of 200 mismatch samples at typical (`doc/yield.rst`, rerun with the circuit and layout of commit 8f95864) gives an offset sigma of 5.82 mV on channel 8 and 5.46 to 6.28 mV over the 15 channels. 99.0 % of the samples meet both DNL and INL. Sample 191 has a DNL of 0.67 LSB and sample 166 an INL of 0.505 LSB.

The row tha_sfdr_mismatch holds the track-and-hold SFDR at 40 dB or more in each of 4 fixed-seed mismatch samples at slow, on the extracted cell, in which every finger is a device with its own draw. The held output cancels the second harmonic of each half (-24 dBc alone at slow) only while the halves match. The short bench `benches/tha_mismatch.sp` holds 20 samples of an 810 MHz tone after one cycle of warm-up and runs no pedestal steps. Its tone folds to 10 MHz, beside the 9.375 MHz of the tha bench, and its nominal SFDR at slow is 53.26 dB against the tha bench's 53.32 dB. `make tha-mismatch` ran 20 samples at slow into `doc/tha_mismatch.rst` with the circuit and layout of commit 8f95864: the least SFDR is 49.59 dB (sample 7) and the median 51.95 dB.

![Output spectrum at typical](doc/converter_spectrum.png)

The spectrum above is the typical run's 64 output codes from the same `.ci/run`, plotted by `python3 -m squall.plot` (the same script that `make converter` runs). The follower's output common mode is 0.92 V at typical, 1.11 V at slow, 0.75 V at fast and 0.79 V at fs. The pedestal of one half is 9.8 to 16.5 mV and that of the differential output 4.1 to 5.4 mV. trk falls in 55 to 57 ps, and the dummy lags it by 11 to 38 ps.

The crossed corners (`doc/crossed_corners.rst`, rerun with the circuit and layout of commit 8f95864, extracted) meet every binding row but the preamplifier gain (1.40 at ff, 1.71 V, 85 C, and 1.41 at ss, 1.71 V, -40 C with res and cap low). SFDR is at least 45.38 dB (ss, 1.71 V, 85 C) and 47.69 dB at ff, 1.71 V, 85 C, the only crossings below the 48 dB stretch. The hold lasts 3.25 to 3.61 ns there, inside its 3.2 to 4.2 ns row, and the follower gain is at least 0.980.

The trk sweep (`doc/sweep_trk.rst`, on the schematic with the circuit of commit 8f95864, because it resizes the dummy there) keeps SFDR at slow between 55.1 and 56.8 dB over a 44 to 83 ps fall and a 16 to 24 um dummy. A 24 um dummy cuts the single-ended pedestal from 11.0 to 0.6 mV.

The start-up bench runs 800 ns after the supply ramp and requires the last 300 ns inside the band, so it can show a start-up of up to 500 ns. A slower start-up fails the bench although the limit is 2000 ns.

### The drawn track-and-hold

![Track-and-hold layout](doc/tha_layout.png)

`layout/tha.py` draws the track-and-hold core with klayout.db into `build/gds/tha.gds` (`make gds`). The cell is 55.43 by 141.75 um. Its halves are mirrored about the vertical axis wherever their nets do not interleave. From the bottom up, it holds:

- the sampling switches, each with its half-size dummy beside it, in one substrate ring;
- the hold capacitors of both halves, one common-centroid array of 6 um cap_mim_m3_1 units on a vss plate;
- each follower and its replica, each in an n-well of its own inside an n-tap ring, the pair inside a substrate ring, with the 7.915 um neutralization unit beside them;
- the current sources of both halves interdigitated in one row, with the replica sources and extra devices at its ends, all in one vdd well;
- the coupling capacitors of both halves, one common-centroid array of 6.2 um units;
- the two 300 kohm bias resistors as a matched pair beside the axis, each twelve res_high_po stripes 0.35 um wide, with a dummy stripe outside each.

Each capacitor array has six columns and four rows. The four units of each half fill the inner two rows as a checkerboard with the other half's, so both centroids lie on the axis at the same height, and the sixteen places around them hold dummy units of the same size. Both plates of every dummy are tied to vss, so LVS drops it as a shorted device. Each half reaches its units through the gaps between them, on met4 for the top plates and, in the coupling array, on met2 for the split bottom plates. No met3 runs inside an array, because Magic wants any met3 that is not a unit's own plate 1.34 um clear of its capm. The neutralization units stay single units, mirrored about the axis, because a gradient between them moves the held amplitude of one half by well under a part in a thousand.

Each switch is drawn as six gate fingers and each dummy as three, all 6.67 um long. The hold node is on the three inner drains of the switch and on all four strips of the dummy, so both ends of the dummy's diffusion are on the hold node. Every gate finger has a poly contact at both ends, and the two ends are joined in met1. The estimated delay along a finger, half its poly resistance times half its gate capacitance, is then about 3.6 ps (4.6 ps at slow), against about 14 ps with a contact at one end only, and the contact at each end adds about 1 ps. Capacitance-only extraction does not show this delay. The followers and replicas have a poly stripe on field at each end, tied in li to their own n-tap ring. They are not dummy transistors, because ext2spice gives a transistor whose source and drain are one net that net's whole diffusion area again. The current source drains run p n n p n p p n from the left, so both halves share one centroid and each is the other's mirror. Every ring carries met1 on all four sides, and a met3 rail at each edge takes vss to the rings, the hold plate and the dummies.

The nets that join the halves cross the axis in three bands, each under 2.6 um tall: the hold nets under the hold array, the output bars in the current source row and the gate nets above the coupling array. The two halves use different layers there. `tests/test_layout.py` leaves only those layers in those bands out of its mirror check. It also checks that the centroids of each half's hold and coupling units lie on the axis within 5 nm, that every switch and dummy finger is contacted at both ends and joined in metal, and that the drawn widths, lengths and finger counts are those of `cells/tha.sp`. LVS alone would pass another finger count, because it merges parallel fingers. Every port and the hold, well and gate nets are labelled in the top cell. `make layout-picture` draws the picture above with `layout/plot.py`.

`signoff/tha.toml` signs the cell off. The kit's KLayout deck and Magic find no DRC error, netgen matches it to `cells/tha.sp`, and the tha bench runs on the extracted netlist at typical, slow and fast, with SFDR of 55.62, 53.32 and 51.15 dB. Its planted fault leaves the dummy gates unconnected, and LVS fails on it. `signoff/squall.toml` gives tha its layout, so every bench there runs the extracted track-and-hold. The planted faults of the follower change `cells/tha.sp` and `layout/tha.py` together, and `make gds` redraws the cell in the faulted copy.

The schematic no longer carries estimated wire loads. The 40 fF estimate of the wire along the preamp array sits on each output one level up, in `cells/flash.sp`, `cells/tha_load.sp` and the ladder bench. The 40 fF estimates of the follower n-well junctions are replaced by what Magic extracts. Magic extracts 425 fF of wiring capacitance in the cell (`tha.wiring_fF`), but not all of it is wiring. Magic counts the met4 plate over the met3 plate inside every MIM unit (4.2 fF for a 6 um unit), which the kit's MIM model already holds: 77.1 fF in all, of which 16.8 fF is on each hold node, 16.1 fF between each extra device gate and the opposite output and 5.6 fF between each hold node and the opposite output. Without the plates the wiring is 347.9 fF. Its largest parts are 38 fF from vdd to vss, 26.5 fF from each output to vss, 23.5 fF on each well, 21 to 22 fF from each hold node to vss and 13 to 14 fF from each extra device gate to vss. The first drawing, with each half's capacitors on its own side, had 252 fF without the plates.

ext2spice also gives one finger of each dummy switch, whose source and drain are both the hold node, the whole hold node's diffusion again, which the switch and dummy fingers already list. That is 11.0 um2 and 70 um of extra diffusion on each hold node, about 14.6 fF of junction at the 0.43 V input common mode. It is not part of the wiring figure, but every run on the extracted cell carries it, so the hold nodes there are loaded slightly more than on silicon. These figures come from `make wiring` on the layout of commit 8f95864, which extracts the cell with `signoff extract signoff/tha.toml tha` and reads `build/extracted/tha.spice` with `python3 -m squall.wiring`.

The table below sets each row that the track-and-hold moves on the schematic beside the same row on the extracted cell, both with the circuit and layout of commit 8f95864. The schematic figures come from `make schematic-figures`, which runs every bench with `signoff sim ... --schematic` and exits 1 while a row is missed (the preamplifier gain). The extracted ones come from the `.ci/run` of commit fc5be97. Rows that the track-and-hold does not move (the ladder, thresholds, clocks and preamplifier gain) change by less than 0.2 mV, 0.01 ns or 0.002.

| Row | typical | slow | fast | fs |
|---|---|---|---|---|
| SNDR (dB) | 24.47 to 24.89 (+0.42) | 24.80 to 24.92 (+0.12) | 24.82 to 24.27 (-0.55) | 25.79 to 24.82 (-0.97) |
| Track-and-hold SFDR (dB) | 53.84 to 55.62 (+1.78) | 55.79 to 53.32 (-2.47) | 50.10 to 51.15 (+1.05) | 48.68 to 48.50 (-0.18) |
| Follower gain | 0.997 to 0.992 (-0.005) | 1.005 to 1.001 (-0.004) | 0.987 to 0.981 (-0.006) | 0.998 to 0.992 (-0.006) |
| Loop gain of the cross-coupling | 0.087 to 0.083 (-0.004) | 0.077 to 0.074 (-0.003) | 0.094 to 0.089 (-0.005) | 0.096 to 0.091 (-0.005) |
| n-well to output difference (mV) | 0.56 to 0.56 (+0.00) | 0.51 to 0.44 (-0.07) | 1.50 to 0.69 (-0.81) | 1.62 to 0.76 (-0.86) |
| Current source Vsd - Vdsat (mV) | 521.2 to 523.2 (+2.1) | 268.5 to 268.3 (-0.2) | 759.5 to 763.6 (+4.2) | 646.7 to 651.0 (+4.2) |
| Extra device Vsd - Vdsat (mV) | 399.4 to 409.4 (+10.0) | 158.6 to 162.0 (+3.4) | 633.3 to 649.0 (+15.6) | 521.7 to 533.1 (+11.4) |
| Held output movement after the latch edge (mV) | 4.01 to 5.01 (+1.00) | 2.25 to 1.63 (-0.63) | 2.66 to 3.80 (+1.14) | 2.60 to 3.07 (+0.47) |
| Distance of a wrongly coded sample from its threshold (mV) | 1.24 to 0.68 (-0.56) | 0.00 to 0.28 (+0.28) | 3.00 to 5.65 (+2.64) | 7.78 to 6.01 (-1.76) |
| Last comparator decision before trk rises (ns) | 0.57 to 0.58 (+0.01) | 0.55 to 0.43 (-0.12) | 0.43 to 0.45 (+0.02) | 0.44 to 0.45 (+0.01) |
| Total power (mW) | 6.01 to 6.02 (+0.01) |  |  |  |
| Start-up (ns) |  | 230 to 230 (+0) |  |  |
| n-well to output difference after start-up (mV) |  | 2.01 to 1.32 (-0.69) |  |  |

Each output carries about 38 fF of extracted wiring to the supplies and its neighbours, and each hold node about 22 fF to vss beside the MIM plates. SFDR moves by up to 2.5 dB either way (it falls at slow and fs and rises at typical and fast), and stays above the 48 dB stretch at every corner. SNDR moves by up to 1 dB and stays above the 23 dB stretch. The 64-sample record is that sensitive: a tighter time step alone once moved it by 0.7 dB (design failures). The last comparator decision at slow comes 0.12 ns later, 0.43 ns before trk rises against the 0.2 ns row. No row is missed.

### Run times

The times below were measured on an 8-core machine with 2.0 GHz Xeon cores, the slower of the machines of the project's kind, in the `.ci/run` of commit fc5be97 on a clean clone. Each bench's CPU time is that of every process that ran in its run folder (ngspice, and OpenROAD and Yosys for the encoder flow), read from the operating system once every half second while it ran. Nothing else ran beside it. Earlier runs of the same benches differed by up to a quarter with the same figures.

| Bench | time-out | typical | slow | fast | fs |
|---|---|---|---|---|---|
| converter | 40 min | 188 s | 190 s | 190 s | 184 s |
| tha | 80 min | 388 s | 396 s | 381 s | 387 s |
| tha, in `signoff/tha.toml` | 80 min | 321 s | 345 s | 327 s | |
| tha_mismatch, one sample | 30 min | | 119 to 130 s | | |
| startup | 75 min | | 344 s | | |
| model (the converter and the block runs, without the model's own Python) | 90 min | 379 s | | | |
| follower | 30 min | 16 s | 15 s | 15 s | 11 s |
| ladder | 30 min | 21 s | 29 s | 25 s | 23 s |
| clkgen | 30 min | 48 s | 47 s | 43 s | 45 s |
| statics, one sample | 5 min | 14 to 22 s | 11 to 17 s | 10 to 15 s | |
| encoder flow | 40 min | 137 s | | | |

The encoder bench (2 min time-out) ended too soon for the half-second sampling to catch it in this run. In the run of commit f0ff421 it took 3 s. The planted faults reran the follower at four corners twice (51 and 46 s) and the ladder at four corners (86 s). The processes in the project's root (the package install, the unit tests, the post scripts and the model's Python) took 127 s in all. The whole of `.ci/run` took 19 minutes 58 seconds of wall time and 105.4 minutes of CPU (`/usr/bin/time`). Each bench's time-out is at least four times its CPU time on a machine 2.5 times slower.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | analog supply, also the clock drivers |
| INP, INN | input | 0.43 V common mode, 0.8 Vpp differential full scale | analog input, DC-coupled, driven from 50 ohm per side |
| VREFP, VREFN | input | 1.13 V and 0.73 V | ladder ends, 50 mV differential per LSB |
| IBIAS | input | 20 uA into the chip | reference current |
| CLK | input | 200 MHz, 50 % duty | the sample is taken on the falling edge |
| RST_N | input | logic | asynchronous reset of the encoder, active low |
| D[3:0] | output | logic | binary code, valid two cycles after its sample |

## Using it

The cells are hand-written SPICE in `cells/`, one block a file, with `cells/flash.sp` as the top level. The track-and-hold is also drawn: `layout/tha.py` writes its GDS, and `make all` builds it beside the encoder. The encoder is SystemVerilog in `rtl/` and runs inside ngspice through d_cosim and Verilator. The benches are plain ngspice decks in `benches/`, and the measurement code is the Python package `squall/`.

You need the machine's ngspice 45, Verilator, Icarus Verilog, Magic, netgen, KLayout with its Python module, OpenROAD with its flow scripts under `$FLOW_HOME`, SKY130A under `$PDK_ROOT` and the sign-off tool `signoff`. The project needs `signoff`: it runs every bench at the typical, slow and fast corners and at the project's fs corner, with mismatch where matching matters, and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do the set-up and the work. This one builds the encoder, draws the track-and-hold, runs the converter at typical, prints its SNDR and writes a spectrum to `build/converter_spectrum.png`:

```
make converter
```

This one runs the tests:

```
make test
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does all of it on a clean clone.

`make schematic-figures` runs every bench on the schematics alone, into `build/signoff/squall-schematic`. After `make signoff`, the comparison table above is printed by

```
python3 -m squall.compare build/signoff/squall-schematic/spec/values.csv build/signoff/squall/spec/values.csv
```

Four longer runs are make targets outside CI, and each writes its results under `doc/`. `make crossed` runs the follower, tha, ladder and clkgen benches at the crossings of process, supply, temperature and passive corners that the sign-off corners leave out (`benches/crossed.toml`), `make sweep-trk` sweeps the trk fall time and the dummy switch width at slow, `make yield` runs 200 mismatch samples of statics at typical into `doc/yield.rst` and `doc/yield.png`, and `make tha-mismatch` runs 20 mismatch samples of the tha_mismatch bench at slow into `doc/tha_mismatch.rst` (`THA_SAMPLES` sets another count). Set `JOBS` to the number of cores that they may use. `make wiring` prints the drawn cell's wiring capacitance without the MIM plates, and each dummy's duplicated diffusion. `python3 -m squall.levers LEVER --corner CORNER` runs the tha bench on the schematic with one change (a resistor or capacitor group at another passive corner, a device or capacitor scaled, the clock generator's delay, the tone) and prints the harmonics of the held output and hold nodes, and the comparator array's load while tracking. `--cells-from COMMIT` starts from another commit's cells, and `--extracted` runs a tone lever on the drawn cell. The design failures list the runs made with it.

After `make signoff`, `make datasheet RUN="..."` writes the datasheet's table of rows (`doc/datasheet_rows.rst`) from that run's values and draws the model's curves into `doc/`. `make encoder-bench` and `make encoder-flow` run the encoder's Icarus bench and its sky130hd flow alone.

### The model

`squall/model.py` is a Python model of the converter's errors and noise. The held sample is the input through the follower's polynomial at an aperture delay after the sampling edge, plus kT/C noise and clock jitter, compared with 15 thresholds made of the ladder taps and each comparator's offset, and encoded with the encoder's bubble correction. The `model` bench fits it at typical from block simulations in its own run (the held output of the track-and-hold behind its comparator array, the comparators' trip points and ladder taps, and .noise of the track-and-hold), runs the converter on transistors in the same run, and prints both SNDR figures and their difference. `statics` feeds each mismatch sample's offsets and taps to the model's static part for DNL and INL, and the ladder bench feeds it the trip points with no mismatch.

The kT/C noise is an estimate from .noise, because ngspice has no periodic noise analysis: 156 uV rms at the held output at typical. From the model, with the converter's own errors and that noise estimate, SNDR at 809.375 MHz falls to 21 dB at 13.1 ps rms of clock jitter. Ideal quantization alone gives 14.4 ps. Both figures come from the `model` bench of the `.ci/run` of commit fc5be97, where the model gave 24.12 dB against the converter's 24.89 dB at typical.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the run that covers it.
- `doc/porting.rst`: each change from the published design and its reason.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `doc/crossed_corners.rst`: the rows at the crossed corners, written by `make crossed`.
- `doc/sweep_trk.rst`: pedestal and SFDR against the trk fall time and the dummy width, written by `make sweep-trk`.
- `doc/datasheet.rst`: the datasheet, with every row, the model's figures and the main curves.
- `doc/yield.rst`: offset sigma and the DNL and INL yield of 200 mismatch samples, written by `make yield`.
- `doc/tha_mismatch.rst`: the track-and-hold SFDR of each mismatch sample at slow, written by `make tha-mismatch`.
