squall-sampler datasheet
========================

squall-sampler is a 4-bit, 200 MS/s sub-sampling flash ADC for the SKY130 process (sky130A, 1.8 V devices). It digitizes an input band at 800 to 822 MHz directly, with no mixer, by sampling it at a quarter of its centre frequency (m = 4), so the band folds to 0 to 22 MHz and an 809.375 MHz tone appears at 9.375 MHz in the output codes. It is built for the baseband of an impulse-radio receiver.

The track-and-hold carries the design. Its NMOS switch has a half-size dummy, and its PMOS source follower restores its own gain with a small extra device driven from the opposite half, while small replica followers bias the follower's n-well. A res_high_po ladder, 17 preamplifiers of gain 2 whose outputs are shorted while the track-and-hold tracks, 15 StrongARM latches and a bubble-correcting encoder follow it. The track-and-hold core is drawn and extracted. The other analog blocks are hand-written SPICE, and the encoder is synthesisable SystemVerilog that passes through the sky130_fd_sc_hd flow.

Block diagram
-------------

::

               CLK ──> clkgen ──┬─ trk, trk_b (switch, dummy) ──────────┐
                                ├─ lat (latch clock) ───────────────┐   │
                                ├─ prst_b (preamp reset) ───────────┤   │
                                └─ enc_clk (CLK inverted) ──────┐   │   │
    INP,INN ─> tha (switch+dummy, Cs, self-biased PMOS follower, │   │   │
               replica well bias) ─ OUTP,OUTN ─> 17 x preamp ──> 15 x latch ─ t[15:1] ─> encoder ─> D[3:0]
    VREFP,VREFN ─> ladder (16 x res_high_po) ─ taps ───┘
    IBIAS ─> bias (mirrors for tha, preamp tails)

The sample is taken when trk falls, on CLK's falling edge. prst_b shorts the preamp outputs while trk is high and releases them 0.13 to 0.17 ns after the sample, so that each preamp starts from balance. The latches fire on CLK's rising edge, 2.5 ns after the sample, and the encoder registers their outputs on the next falling edge of CLK. D is valid two cycles after its sample.

Ports
-----

============  =========  ===================================================  ==========================================
Port          Direction  Level                                                Function
============  =========  ===================================================  ==========================================
VDD, VSS      supply     1.71 to 1.89 V                                       analog supply, also the clock drivers
INP, INN      input      0.43 V common mode, 0.8 Vpp differential full scale  analog input, DC-coupled
VREFP, VREFN  input      1.13 V and 0.73 V                                    ladder ends, 50 mV differential per LSB
IBIAS         input      20 uA into the pin                                   reference current
CLK           input      200 MHz, 50 % duty                                   sample clock, sampling on the falling edge
RST_N         input      logic, active low                                    asynchronous reset of the encoder
D[3:0]        output     logic                                                binary code, valid two cycles after its sample
============  =========  ===================================================  ==========================================

Operating conditions
--------------------

=====================================  ==============================================
Condition                              Range
=====================================  ==============================================
Supply                                 1.71 to 1.89 V
Temperature                            -40 to 85 C
Input band                             800 to 822 MHz (folds to 0 to 22 MHz, with less gain below 1.5 MHz, see Characteristics)
Input source                           50 ohm a side
Input common mode                      0.43 V
Full scale                             0.8 Vpp differential (0.2 V peak a side), with a held gain of 0.97 to 1.03 at 809.375 MHz
Reference ends                         1.13 V and 0.73 V, through 10 ohm or less
Bias current                           20 uA
Clock                                  200 MHz, 50 % duty, 50 ps edges through 50 ohm
Clock jitter for SNDR of 21 dB         at most 14.0 ps rms (model, see below)
=====================================  ==============================================

The sign-off corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, -40 C, resistors and capacitors high) and fast (ff, 1.89 V, 85 C, resistors and capacitors low). The project adds fs (fast PMOS, slow NMOS, 1.8 V, 27 C), where the follower sits lowest against the preamp tails.

Characteristics
---------------

The table gives every row of the specification and every row of the design's own, with its worst value at each corner. Its figures come from one run of ``.ci/run``, named above the table. Transistor rows simulate the track-and-hold extracted from its layout by Magic (capacitance only) and every other block from its schematic, with estimated wire loads. Rows with samples are fixed-seed mismatch runs at typical, or at the corner named in the row. A stretch row gates nothing. The table is written by ``make datasheet``.

.. include:: datasheet_rows.rst

One row is not met. The code error at the latch edge is 14.87 mV at fast against its 12.5 mV row (11.89 mV at typical), and ``code_error`` stands in ``signoff/pending`` as out of reach after three recorded attempts (the design failures describe them). At 85 C the follower still approaches the held level at the latch edge, and the preamps, whose outputs are reset at the sample, cannot forget that approach in 2.5 ns with a gain of 2. The preamplifier gain is 1.84 to 2.18 at the sign-off corners and fs. The held gain at 809.375 MHz is 0.966 to 1.026, so a full-scale input reaches codes 0 and 15 at every corner. The SNDR stretch row is met at every corner and the SFDR stretch row at typical only, because the held-gain rows bind. The follower gain row is taken at 10 MHz. Below about 1.5 MHz after folding (inputs from 800 to about 801.5 MHz, and DC inputs) the extra devices' AC-coupled gates give no boost, so the follower gain is that of the plain follower, 0.90 to 0.93, and the held gain is lower by as much.

Track-and-hold distortion
-------------------------

The sampling switch sets the distortion at the sample. Its on-resistance changes from 22 to 51 ohm over the swing at slow, and the current into the hold capacitor drops a voltage across it that depends on the level, so the hold nodes carry about -44 dBc of HD3 when the sample is taken. The follower lags the 809 MHz input while it tracks, because the comparator array loads each output with about 0.7 pF. As it recovers in hold, its gate charge moves onto the hold capacitor and raises the held amplitude, and a 36 fF capacitor from each hold node to the opposite output takes part of that charge back. That capacitor sets the held gain at 809.375 MHz, from 0.966 at slow to 1.026 at fast (0.971 to 1.026 at the crossings of ``make crossed``), so a full-scale input reaches codes 0 and 15 at every corner. A larger capacitor also takes back more of the HD3 that the follower adds as it settles, but it would lower the held gain at slow below 0.95, so the 48 dB stretch row is met at typical alone. The design failures describe the runs that found this.

The figures below are SFDR of the held output outp - outn, read 2.3 ns after each sample, on the extracted cell at full scale.

==============================================================  ============  ===================================
Condition                                                       SFDR          Run
==============================================================  ============  ===================================
809.375 MHz, least of slow, typical, fast and fs                42.79 dB      tha bench, ``.ci/run`` of 427f95e (slow)
803.125 and 821.875 MHz at slow, the edges of the band          43.26, 41.61  ``python3 -m squall.levers --extracted``, 44d3e03
Worst crossing of process, supply, temperature and passives     41.61 dB      ``make crossed``, b856911, ss, 1.71 V, 85 C
Least of 20 mismatch draws at slow, 810 MHz                     41.84 dB      ``make tha-mismatch``, b856911
==============================================================  ============  ===================================

Model
-----

The model (``squall/model.py``) gives the figures that a 64-sample transistor run cannot: DNL and INL from mismatch samples, long records, and the clock jitter that the converter tolerates. It takes the held sample as the input through the follower's polynomial at an aperture delay after the sampling edge, adds the kT/C noise and the clock jitter (2 pi fin sigma_t times the slope), compares it with the 15 thresholds made of the ladder taps and each comparator's offset, and encodes the result with the same majority bubble correction, Gray and binary steps as the encoder.

The ``model`` bench fits its parameters at typical from block simulations in the same run: a held record of the track-and-hold behind its comparator array, the trip points of the 15 comparators with the ladder taps, and two .noise runs of the track-and-hold. It then runs the whole converter on transistors and compares the two. The figures below come from the ``model`` bench of the ``.ci/run`` of commit 427f95e.

=====================================================  =====================  ============================
Figure at typical                                      Value                  Source
=====================================================  =====================  ============================
SNDR of the model, noise and jitter off                25.27 dB               model
SNDR of the converter                                  25.89 dB               transistors
Difference (row ``model_agreement``, at most 1.5 dB)   0.63 dB
Follower gain, held over input                         1.026                  fit to held samples
Cubic term of the follower                             -0.100 /V\ :sup:`2`    fit to held samples
Aperture after CLK's falling edge                      64.8 ps                fit to held samples
kT/C noise on the hold nodes                           116 uV rms             estimate from .noise
Follower noise in hold                                 139 uV rms             estimate from .noise
Noise at the held output                               183 uV rms             estimate from .noise
Clock jitter for 21 dB at 809.375 MHz                  14.0 ps rms            model with the noise estimate
Same with ideal quantization alone                     14.4 ps rms            equation
=====================================================  =====================  ============================

ngspice has no periodic noise analysis and its devices are silent in transient, so the kT/C noise is an estimate from .noise. The sampled noise is taken as the noise on the hold nodes in track, integrated from 1 kHz to 100 GHz, passed through the follower's gain, plus the follower's own output noise in hold over the same band. The res_high_po bias resistors of the extra devices give 1.1 % of the follower noise power, and the bench fails if the poly resistors give none. Its power lies 38 dB below that of the quantization noise (14.4 mV rms).

The jitter bound is found by bisection on the SNDR of 1600 records of 64 samples, each with a random starting phase, with the transistor-derived thresholds and follower and the noise estimate included. It lies below the bound for ideal quantization because the model's SNDR without jitter is 25.0 dB over those records, against 25.7 dB for an ideal quantizer at full scale: the follower's cubic term and the comparators' offsets add their own error.

Curves
------

.. image:: converter_spectrum.png

Output spectrum of the 64 codes of the converter at typical, on transistors, from the ``.ci/run`` of commit 427f95e (``python3 -m squall.plot``).

.. image:: sndr_amplitude.png

SNDR against input amplitude at 809.375 MHz, from the model with the noise estimate, and the converter on transistors at full scale.

.. image:: sndr_frequency.png

SNDR across the input band, from the model. The follower's polynomial and aperture are fitted at 809.375 MHz and taken as the same across the band.

.. image:: sndr_jitter.png

SNDR against rms clock jitter, from the model, with the 21 dB line and both bounds.

.. image:: linearity.png

DNL and INL of the first mismatch sample of the statics bench at typical, from the model fed with that sample's offsets and ladder taps.

.. image:: yield.png

Worst DNL and INL of each of 200 mismatch samples at typical, from the model fed with each sample's transistor offsets and taps (``make yield`` with the circuit and layout of commit 427f95e, written up in ``doc/yield.rst``). Every sample lies within both limits, the worst at 0.531 LSB of DNL and 0.432 LSB of INL, and the offset sigma of channel 8 is 4.56 mV.

The curves of the model are drawn by ``make curves`` from the parameters that the ``model`` bench of the ``.ci/run`` of commit 427f95e wrote beside its run (``model.json``), and from the first statics sample of the same run.

Layout
------

.. image:: tha_layout.png

The track-and-hold core is drawn by ``layout/tha.py`` with klayout.db, 51.40 by 141.75 um. Its hold and coupling capacitors are each one common-centroid array, the halves' units interleaved and ringed by dummy units, its switch gate fingers are contacted at both ends, its followers and replicas have dummy poly at their ends, and its current sources are interdigitated. It is mirrored about the vertical axis except where the halves' nets cross it. It is clean in the kit's KLayout deck and in Magic, and netgen matches it to ``cells/tha.sp``. ``signoff/tha.toml`` signs it off with the row ``tha_sfdr`` on the extracted cell.

Encoder
-------

The encoder registers t[15:1] on enc_clk's rising edge (CLK's falling edge), corrects single bubbles with a three-input majority, marks the top set bit, and converts it through Gray code to binary into an output register. A word whose corrected form is a clean thermometer gives its number of ones. Two or more bubbles close together can leave more than one set bit with a clear bit above it after the correction. Every such bit is marked, and the code is the binary form of the OR of the marks' Gray codes, which need not lie near any of them. For example, bits 1 to 3 and 7 to 9 set give Gray 0010 OR 1101, which is code 10. The converter model encodes every word in the same way. RST_N clears both registers at once. A two-flop synchronizer releases them on the second rising edge of enc_clk after RST_N rises, so D stays 0 until the fourth rising edge after the release. The Icarus testbench checks all 32768 words of t[15:1] against a table of the model's codes, besides every level, every single bubble and a reset in the middle of a run at level 15. The reset test checks that no output is unknown after reset. An unknown register bit reaches D in simulation, because each mark gates its Gray code with AND instead of selecting it.

``squall/encoder_flow.py`` takes ``rtl/encoder.sv`` through the stock OpenROAD flow for sky130_fd_sc_hd with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty views, a 5 % derate, t[15:1] launched by enc_clk's falling edge 0.15 to 1.25 ns late, and D read 2.5 ns after enc_clk's rising edge. The converter's rows latch_delay_min and latch_delay_max hold every corner inside that input window. RST_N reaches only the synchronizer, with a bound of one period and no removal check, and the synchronizer's output is timed with recovery and removal at every other register. The flow keeps sky130_fd_sc_hd__clkdlybuf4s15_1 out, because its own GDS breaks licon.8a. The script times the routed block at both corners in an OpenROAD session of its own, and checks that the session and the flow's final report read exactly the Liberty files that ``flow/encoder/config.mk`` names. Its setup slack is the worst of setup, recovery and the output checks, and its hold slack the worst of hold, removal and the output checks. Its routing violations are the router's with the nets of the last antenna check added, and it runs Magic's DRC with the kit's full rules on ``6_final.gds``. The figures are those of the rows encoder_setup_slack, encoder_hold_slack, encoder_route and encoder_drc.
