# squall-sampler

squall-sampler is a 4-bit, 200 MS/s sub-sampling flash ADC for SKY130. It digitizes a band at 811 MHz directly, with no mixer, for the baseband of an impulse-radio receiver. The input is sampled at a quarter of its frequency (m = 4), so an 809.375 MHz tone appears at 9.375 MHz in the output codes.

The track-and-hold carries the design. Its PMOS source follower restores its own gain with a small extra device driven from the opposite half, and small replica followers bias the follower's n-well, as in "A sub-sampling 4-bit 1.056-GS/s flash ADC with a novel track and hold amplifier for an IR-UWB receiver" (section 3.1). Behind it sit a resistor ladder, 17 preamplifiers of gain 2 (two of them dummies), 15 StrongARM latches and a bubble-correcting encoder.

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

RESULTS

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

You need the machine's ngspice 45, Verilator, SKY130A under `$PDK_ROOT` and the sign-off tool `signoff`. The project needs `signoff`: it runs every bench at the typical, slow and fast corners, with mismatch where matching matters, and holds each figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

On a fresh machine two commands do the set-up and the work. This one builds the encoder, runs the converter at typical, prints its SNDR and writes a spectrum to `build/converter_spectrum.png`:

```
make converter
```

This one runs the tests:

```
make test
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` does all of it on a clean clone.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the run that covers it.
- `doc/porting.rst`: each change from the published design and its reason.
- `doc/failures.rst`: the design failures met, with cause and fix.
