# squall-sampler

squall-sampler is a 4-bit, 200 MS/s sub-sampling flash ADC for SKY130. It digitizes a band at 811 MHz directly, with no mixer, for the baseband of an impulse-radio receiver. The input is sampled at a quarter of its frequency (m = 4), so an 809.375 MHz tone appears at 9.375 MHz in the output codes.

The track-and-hold carries the design. Its PMOS source follower restores its own gain with a small extra device driven from the opposite half, and small replica followers bias the follower's n-well, as in "A sub-sampling 4-bit 1.056-GS/s flash ADC with a novel track and hold amplifier for an IR-UWB receiver" (section 3.1). Behind it sit a resistor ladder, 17 source-degenerated preamplifiers of gain 1.4 to 1.6 (two of them dummies), 15 StrongARM latches and a bubble-correcting encoder.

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

Every figure below comes from the schematic (no layout is drawn yet). They are the figures of `.ci/run` on a clean clone of commit 78c79ea, which ran `signoff run signoff/squall.toml` at the sign-off corners typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, -40 C, res and cap high) and fast (ff, 1.89 V, 85 C, res and cap low), and at the project's own corner fs (fs, 1.8 V, 27 C). Figures with a sample count come from fixed-seed mismatch runs. The verdict was SIGNOFF OPEN: every row that failed is in `signoff/pending`.

| Row | Limit | typical | slow | fast | fs | Bench |
|---|---|---|---|---|---|---|
| SNDR, 809.375 MHz full scale, 64 samples | at least 21 dB (23 dB stretch) | 25.46 dB | 23.82 dB | 26.12 dB | 25.30 dB | converter |
| Total power, with ladder and clock drivers | at most 9 mW at typical | 5.94 mW | 5.17 mW | 6.69 mW | 5.85 mW | converter |
| Track-and-hold SFDR at the held output | at least 40 dB (48 dB stretch) | 51.87 dB | 43.18 dB | 46.72 dB | 44.48 dB | tha |
| Follower small-signal gain | at least 0.95 | 0.996 | 1.005 | 0.986 | 0.997 | follower |
| Follower and well bias start-up | at most 2000 ns at slow | | 225 ns | | | startup |
| Comparator offset sigma, channel 8, 20 samples | at most 8 mV | 5.90 mV | 5.92 mV | 6.11 mV | | statics |
| DNL and INL from the model | 0.65 and 0.5 LSB | not built | | | | statics |
| Model SNDR against transistors | within 1.5 dB | not built | | | | model |

The design's own rows, from the reviews of its plan and of the first converter:

| Row | Limit | typical | slow | fast | fs | Bench |
|---|---|---|---|---|---|---|
| Follower gain | 0.97 to 1.03 | 0.996 | 1.005 | 0.986 | 0.997 | follower |
| Loop gain of the cross-coupling | below 0.1 | 0.088 | 0.078 | 0.095 | 0.097 | follower |
| n-well to output difference at the operating point | at most 30 mV | 0.56 mV | 0.50 mV | 1.50 mV | 1.61 mV | follower |
| Current source Vsd - Vdsat over a full-scale cycle | at least 50 mV | 534 mV | 282 mV | 769 mV | 660 mV | tha |
| Extra device Vsd - Vdsat over a full-scale cycle | at least 50 mV | 392 mV | 145 mV | 626 mV | 515 mV | tha |
| Held output movement after the latch edge, with kickback | at most 12.5 mV | 3.08 mV | 1.48 mV | 1.59 mV | 1.51 mV | converter |
| Latency, codes against an ideal quantization of the held samples | exactly 2 cycles | 2 | 2 | 2 | 2 | converter |
| Last comparator decision before trk rises | at least 0.2 ns | 0.74 ns | 0.90 ns | 0.63 ns | 0.58 ns | converter |
| Largest comparator threshold error, no mismatch | at most 12.5 mV | 1.67 mV | 4.32 mV | 3.22 mV | 18.5 mV, not met | ladder |
| Ladder LSB | 49 to 51 mV | 49.75 mV | 49.78 mV | 49.72 mV | 49.75 mV | ladder |
| Preamplifier gain at thresholds 1, 8 and 15 | 1.8 to 2.2 | 1.56 to 1.57, not met | 1.56, not met | 1.42 to 1.48, not met | 1.52 to 1.76, not met | ladder |
| Hold window, trk fall to trk rise | 3.2 to 4.2 ns | 3.61 ns | 4.07 ns | 3.42 ns | 3.47 ns | clkgen |
| enc_clk rise after CLK's fall | 0 to 500 ps | 103 ps | 140 ps | 87 ps | 93 ps | clkgen |
| n-well to output difference at the end of start-up | at most 30 mV | | 1.92 mV | | | startup |
| Output common mode less input common mode at the end of start-up | 300 to 700 mV | | 668 mV | | | startup |

Two rows are not met, and both stand in `signoff/pending`. The preamplifier gain is about 1.5 instead of the 2 that the specification names. At fs the follower's output sits at 0.76 V, where the tails of the pairs on the low taps leave saturation and thresholds 1 and 15 move by 18.5 mV. The SNDR stretch row is met. The SFDR stretch row is not, with 43.2 dB at slow.

![Output spectrum at typical](doc/converter_spectrum.png)

The spectrum above is the typical run's 64 output codes, plotted by `python3 -m squall.plot` (the same script that `make converter` runs). The follower's output common mode is 0.89 V at typical, 1.08 V at slow, 0.72 V at fast and 0.76 V at fs. The pedestal of one half is 9.3 to 16.9 mV and that of the differential output 3.7 to 5.4 mV. trk falls in 52 to 54 ps, and the dummy lags it by 6 to 29 ps.

The crossed corners (`doc/crossed_corners.rst`) meet every binding row but the preamplifier gain (1.40 at ss, 1.71 V, -40 C with res and cap low, and at ff, 1.71 V, 85 C) and the threshold row at fs. The trk sweep (`doc/sweep_trk.rst`) moves SFDR at slow by less than 1 dB over a 44 to 84 ps fall and a 16 to 24 um dummy.

The start-up bench runs 800 ns after the supply ramp and requires the last 300 ns inside the band, so it can show a start-up of up to 500 ns. A slower start-up fails the bench although the limit is 2000 ns.

### Run times

The times below were measured on an 8-core machine with 2.0 GHz Xeon cores, the slower of the machines of the project's kind. Each bench's CPU time is that of its ngspice runs inside the same `.ci/run`, read from the operating system while it ran. Two simulations of other work ran beside it.

| Bench | time-out | typical | slow | fast | fs |
|---|---|---|---|---|---|
| converter | 40 min | 179 s | 178 s | 179 s | 178 s |
| tha | 70 min | 338 s | 360 s | 329 s | 335 s |
| startup | 60 min | | 311 s | | |
| follower (with the two faults' reruns) | 30 min | 24 s | 35 s | 36 s | 21 s |
| ladder | 30 min | 16 s | 22 s | 21 s | 20 s |
| clkgen | 30 min | 34 s | 34 s | 34 s | 32 s |
| statics, one sample | 5 min | 12 s | 12 s | 11 s | |

The whole of `.ci/run` took 10 minutes 45 seconds of wall time and 59.9 minutes of CPU (`/usr/bin/time`). On the same machine, `.ci/run` on the commit before these changes (5773e98) took 209 minutes of CPU, with other simulations beside it, and its converter runs and its start-up run timed out. Each bench's time-out is at least four times its CPU time on a machine 2.5 times slower.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V | analog supply, also the clock drivers |
| INP, INN | input | 0.40 V common mode, 0.8 Vpp differential full scale | analog input, DC-coupled, driven from 50 ohm per side |
| VREFP, VREFN | input | 1.10 V and 0.70 V | ladder ends, 50 mV differential per LSB |
| IBIAS | input | 20 uA into the chip | reference current |
| CLK | input | 200 MHz, 50 % duty | the sample is taken on the falling edge |
| RST_N | input | logic | asynchronous reset of the encoder, active low |
| D[3:0] | output | logic | binary code, valid two cycles after its sample |

## Using it

The cells are hand-written SPICE in `cells/`, one block a file, with `cells/flash.sp` as the top level. The encoder is SystemVerilog in `rtl/` and runs inside ngspice through d_cosim and Verilator. The benches are plain ngspice decks in `benches/`, and the measurement code is the Python package `squall/`.

You need the machine's ngspice 45, Verilator, SKY130A under `$PDK_ROOT` and the sign-off tool `signoff`. The project needs `signoff`: it runs every bench at the typical, slow and fast corners and at the project's fs corner, with mismatch where matching matters, and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do the set-up and the work. This one builds the encoder, runs the converter at typical, prints its SNDR and writes a spectrum to `build/converter_spectrum.png`:

```
make converter
```

This one runs the tests:

```
make test
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does all of it on a clean clone.

Two longer runs are make targets outside CI, and each writes its table under `doc/`. `make crossed` runs the follower, tha, ladder and clkgen benches at the crossings of process, supply, temperature and passive corners that the sign-off corners leave out (`benches/crossed.toml`), and `make sweep-trk` sweeps the trk fall time and the dummy switch width at slow. Set `JOBS` to the number of cores that they may use.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the run that covers it.
- `doc/porting.rst`: each change from the published design and its reason.
- `doc/failures.rst`: the design failures met, with cause and fix.
- `doc/crossed_corners.rst`: the rows at the crossed corners, written by `make crossed`.
- `doc/sweep_trk.rst`: pedestal and SFDR against the trk fall time and the dummy width, written by `make sweep-trk`.
