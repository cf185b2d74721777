# squall-sampler

squall-sampler is a 4-bit, 200 MS/s sub-sampling flash ADC for SKY130. It digitizes a band at 811 MHz directly, with no mixer, for the baseband of an impulse-radio receiver. The input is sampled at a quarter of its frequency (m = 4), so an 809.375 MHz tone appears at 9.375 MHz in the output codes.

The track-and-hold carries the design. Its PMOS source follower restores its own gain with a small extra device driven from the opposite half, and small replica followers bias the follower's n-well, as in "A sub-sampling 4-bit 1.056-GS/s flash ADC with a novel track and hold amplifier for an IR-UWB receiver" (section 3.1). Behind it sit a resistor ladder, 17 source-degenerated preamplifiers of gain 2 (two of them dummies), whose outputs are shorted while the track-and-hold tracks, 15 StrongARM latches and a bubble-correcting encoder. The datasheet explains what sets the track-and-hold's distortion at 809 MHz (section Track-and-hold distortion).

```
            CLK ──> clkgen ──┬─ trk, trk_b (switch, dummy) ──────────┐
                             ├─ lat (latch clock) ───────────────┐   │
                             ├─ prst_b (preamp reset) ───────────┤   │
                             └─ enc_clk (CLK inverted) ──────┐   │   │
 INP,INN ─> tha (switch+dummy, Cs, self-biased PMOS follower, │   │   │
            replica well bias) ─ OUTP,OUTN ─> 17 x preamp ──> 15 x latch ─ t[15:1] ─> encoder (SV) ─> D[3:0]
 VREFP,VREFN ─> ladder (16 x res_high_po) ─ taps ───┘
 IBIAS ─> bias (mirrors for tha, preamp tails)
```

## Results

The figures come from the `.ci/run` of commit 427f95e on a clean clone, whose verdict and notes are given in Runs (section The CI run). The track-and-hold in that run is the one drawn in `layout/tha.py` and extracted by Magic (capacitance only), and every other block is its schematic. Figures with a sample count come from fixed-seed mismatch runs. The datasheet defines the corners (section Operating conditions) and gives every row with its source (section Characteristics).

| Row | Limit | typical | slow | fast | fs | Bench |
|---|---|---|---|---|---|---|
| SNDR, 809.375 MHz full scale, 64 samples | at least 21 dB (23 dB stretch) | 25.89 dB | 26.07 dB | 25.98 dB | 25.68 dB | converter |
| Total power, with ladder and clock drivers | at most 9 mW at typical | 6.22 mW | 5.49 mW | 6.92 mW | 6.14 mW | converter |
| Track-and-hold SFDR at the held output | at least 40 dB (48 dB stretch) | 48.35 dB | 42.79 dB | 47.67 dB | 44.86 dB | tha |
| Held gain at 809.375 MHz, the design's own row | 0.95 to 1.03 | 1.003 | 0.966 | 1.026 | 1.011 | tha |
| Lowest and highest code at full scale, the design's own rows | 0 and 15 | 0 and 15 | 0 and 15 | 0 and 15 | 0 and 15 | converter |
| Follower small-signal gain at 10 MHz | at least 0.95 | 0.992 | 1.001 | 0.981 | 0.992 | follower |
| Follower and well bias start-up | at most 2000 ns at slow | | 255 ns | | | startup |
| Comparator offset sigma, channel 8, 20 samples | at most 8 mV | 5.61 mV | 6.17 mV | 5.48 mV | | statics |
| DNL from the model, worst of 20 samples | at most 0.65 LSB | 0.454 LSB | | | | statics |
| INL from the model, worst of 20 samples | at most 0.5 LSB | 0.382 LSB | | | | statics |
| Model SNDR against transistor SNDR | within 1.5 dB | 0.63 dB | | | | model |
| Encoder bench failures, unknown outputs after reset | none | 0 and 0 | | | | encoder |
| Encoder setup and hold slack, slow and fast Liberty, with recovery and removal | at least 0 | 0.56 and 0.11 ns | | | | encoder_flow |
| Encoder routing violations and Magic DRC errors of the routed GDS | none | 0 and 0 | | | | encoder_flow |

A full-scale input of 0.8 Vpp differential reaches codes 0 and 15 at every corner, because the held gain lies within 0.966 to 1.026. The preamplifier gain is 1.84 to 2.18 at these corners. The design's own rows from the same run are in the datasheet's table of rows (section Characteristics). One of them is not met: the code error at the latch edge is 14.87 mV at fast against 12.5 mV, and it stands in `signoff/pending` as out of reach after three recorded attempts (design failures, section Code error at the latch edge at fast). The SNDR stretch row is met at every corner, and the SFDR stretch row at typical only, because the held-gain rows bind (datasheet, section Track-and-hold distortion).

![Output spectrum at typical](doc/converter_spectrum.png)

The spectrum is that of the typical run's 64 output codes in the same `.ci/run`, drawn by `python3 -m squall.plot`, the script that `make converter` runs.

## Using it

You need the machine's ngspice 45, Verilator, Icarus Verilog, Magic, netgen, KLayout with its Python module, OpenROAD with its flow scripts under `$FLOW_HOME`, SKY130A under `$PDK_ROOT` and the sign-off tool `signoff`. The project needs `signoff`: it runs every bench at the typical, slow and fast corners and at the project's fs corner, with mismatch where matching matters, and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do the set-up and the work. The first builds the encoder, draws the track-and-hold, runs the converter at typical, prints its SNDR and writes a spectrum to `build/converter_spectrum.png`. The second runs the tests.

```
make converter
make test
```

The other targets are these:

| Command | What it does |
|---|---|
| `make signoff` | runs `signoff run` on every configuration in `signoff/` (`.ci/run` does all of it on a clean clone) |
| `make schematic-figures` | runs every bench on the schematics alone, into `build/signoff/squall-schematic`, for the comparison in Drawn track-and-hold (section Schematic against extracted) |
| `make datasheet RUN="..."` | after `make signoff`, writes the datasheet's table of rows (`doc/datasheet_rows.rst`) from that run's values and draws the model's curves into `doc/` |
| `make crossed` | runs the follower, tha, ladder and clkgen benches at the crossings of process, supply, temperature and passive corners that the sign-off corners leave out (`benches/crossed.toml`) |
| `make sweep-trk` | sweeps the trk fall time and the dummy switch width at slow |
| `make yield` | runs 200 mismatch samples of statics at typical, into `doc/yield.rst` and `doc/yield.png` |
| `make tha-mismatch` | runs 20 mismatch samples of the tha_mismatch bench at slow (`THA_SAMPLES` sets another count) |
| `make wiring` | prints the drawn cell's wiring capacitance without the MIM plates, and each dummy's duplicated diffusion |
| `make encoder-bench`, `make encoder-flow` | run the encoder's Icarus bench and its sky130hd flow alone |

The four longer runs, from `make crossed` to `make tha-mismatch`, are outside CI and each writes its record under `doc/`. Set `JOBS` to the number of cores that they may use. `python3 -m squall.levers LEVER --corner CORNER` runs the tha bench on the schematic with one change (a resistor or capacitor group at another passive corner, a device or capacitor scaled or removed, the clock generator's delay, the trk driver or its high level, the source resistance, the tone) and prints the harmonics of the held output, the hold nodes and the input pins around the sample, the switch's on-resistance over the swing, and the comparator array's load while tracking. `--cells-from COMMIT` starts from another commit's cells, and `--extracted` runs a tone lever on the drawn cell. The design failures list the runs made with it.

### Sources and model

The cells are hand-written SPICE in `cells/`, one block a file, with `cells/flash.sp` as the top level. The track-and-hold is also drawn: `layout/tha.py` writes its GDS, and `make all` builds it beside the encoder. The encoder is SystemVerilog in `rtl/` and runs inside ngspice through d_cosim and Verilator. The benches are plain ngspice decks in `benches/`, and the measurement code is the Python package `squall/`.

`squall/model.py` is a Python model of the converter's errors and noise. The held sample is the input through the follower's polynomial at an aperture delay after the sampling edge, plus kT/C noise and clock jitter, compared with 15 thresholds made of the ladder taps and each comparator's offset, and encoded with the encoder's bubble correction. The `model` bench fits it at typical from block simulations in its own run (the held output of the track-and-hold behind its comparator array, the comparators' trip points and ladder taps, and .noise of the track-and-hold), runs the converter on transistors in the same run, and prints both SNDR figures and their difference. `statics` feeds each mismatch sample's offsets and taps to the model's static part for DNL and INL, and the ladder bench feeds it the trip points with no mismatch. The datasheet gives the model's figures, its noise estimate and the clock jitter that the converter tolerates (section Model).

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

## Documents

- `doc/datasheet.rst`: the datasheet, with every row, the model's figures and the main curves.
- `doc/layout.rst`: the drawn track-and-hold, its sign-off and wiring, and its rows against the schematic's.
- `doc/runs.rst`: the CI run behind the table of results, its run times, and the runs behind the records below.
- `doc/crossed_corners.rst`: the rows at the crossed corners, written by `make crossed`.
- `doc/sweep_trk.rst`: pedestal and SFDR against the trk fall time and the dummy width, written by `make sweep-trk`.
- `doc/yield.rst`: offset sigma and the DNL and INL yield of 200 mismatch samples, written by `make yield`.
- `doc/tha_mismatch.rst`: the track-and-hold SFDR of each mismatch sample at slow, written by `make tha-mismatch`.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `doc/records/`: the three recorded attempts at each row that stands in `signoff/pending` as out of reach.
- `doc/design_review.rst`: the review of the plan, each finding with its fix and the run that covers it.
- `doc/porting.rst`: each change from the published design and its reason.
