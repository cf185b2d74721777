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

Every figure below comes from the schematic (no layout is drawn yet), from the `signoff run signoff/squall.toml` of this revision's CI run, at the corners typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, -40 C) and fast (ff, 1.89 V, 85 C). Figures with a sample count come from fixed-seed mismatch runs.

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| SNDR, 809.375 MHz full scale, 64 samples | at least 21 dB (23 dB stretch) | 25.5 dB | 23.8 dB | 26.1 dB | converter |
| Total power, with ladder and clock drivers | at most 9 mW at typical | 5.93 mW | 5.17 mW | 6.67 mW | converter |
| Track-and-hold SFDR at the held output | at least 40 dB (48 dB stretch) | 51.7 dB | 43.3 dB | 46.9 dB | tha |
| Follower small-signal gain | at least 0.95 | 0.996 | 1.005 | 0.986 | follower |
| Follower and well bias start-up | at most 2000 ns at slow | | 295 ns | | startup |
| Comparator offset sigma, channel 8, 20 samples | at most 8 mV | 5.85 mV | 5.97 mV | 6.17 mV | statics |
| DNL and INL from the model | 0.65 and 0.5 LSB | not built | | | statics |
| Model SNDR against transistors | within 1.5 dB | not built | | | model |

The design's own rows, from the review of its plan:

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| Follower gain | 0.97 to 1.03 | 0.996 | 1.005 | 0.986 | follower |
| Loop gain of the cross-coupling | below 0.1 | 0.088 | 0.078 | 0.095 | follower |
| Current source Vsd - Vdsat over a full-scale cycle | at least 50 mV | 534 mV | 282 mV | 770 mV | tha |
| Held output movement after the latch edge, with kickback | at most 12.5 mV | 2.2 mV | 2.0 mV | 1.9 mV | converter |
| Largest comparator threshold error, no mismatch | at most 12.5 mV | 1.7 mV | 4.4 mV | 3.3 mV | ladder |
| Ladder LSB | 49 to 51 mV | 49.75 mV | 49.78 mV | 49.72 mV | ladder |
| Hold window, trk fall to trk rise | 3.2 to 4.2 ns | 3.61 ns | 4.06 ns | 3.42 ns | clkgen |
| enc_clk rise after CLK's fall | 0 to 500 ps | 103 ps | 140 ps | 88 ps | clkgen |

![Output spectrum at typical](doc/converter_spectrum.png)

The spectrum above is the typical run's 64 output codes, plotted by `python3 -m squall.plot` (the same script that `make converter` runs). The latency is two cycles. The comparators finish deciding at least 0.64 ns before trk rises again. The follower's output common mode is 0.89 V at typical, 1.08 V at slow and 0.72 V at fast, and the preamp gain is 1.42 to 1.57. The SNDR stretch row is met. The SFDR stretch row is not, with 43.3 dB at slow.

One converter run at typical takes 3 minutes 42 seconds of CPU on an idle machine (`signoff sim signoff/squall.toml converter --corner typical`, measured with `time`). Inside `signoff run`, where every corner and mismatch sample runs at once, each converter run took 3.5 to 6.4 minutes. The whole of `.ci/run` took 6 minutes 40 seconds and 11 minutes 40 seconds in two runs on a clean clone with 8 cores (49 and 87 minutes of CPU).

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
