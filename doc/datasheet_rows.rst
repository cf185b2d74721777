.. Written by python3 -m squall.rows from the values of the .ci/run of commit 427f95e. Do not edit.

The values below come from the .ci/run of commit 427f95e.

=========================  ==================================================================================================================================================================================  =======================  ========  =======  ======  ======  ===================================================
Row                        Condition                                                                                                                                                                           Limit                    typical   slow     fast    fs      Source
=========================  ==================================================================================================================================================================================  =======================  ========  =======  ======  ======  ===================================================
sndr_typical               Converter SNDR at typical, 809.375 MHz, 64 samples                                                                                                                                  at least 21 dB           25.9                               transistors, extracted track-and-hold
sndr                       Converter SNDR, 809.375 MHz, 64 samples, extracted track-and-hold                                                                                                                   at least 21 dB           25.9      26.1     26      25.7    transistors, extracted track-and-hold
sndr_stretch               Converter SNDR, stretch                                                                                                                                                             at least 23 dB, stretch  25.9      26.1     26      25.7    transistors, extracted track-and-hold
power                      Total power at typical                                                                                                                                                              at most 9 mW             6.22                               transistors, extracted track-and-hold
tha_sfdr                   Track-and-hold SFDR at the held output, full scale, 809.375 MHz                                                                                                                     at least 40 dB           48.4      42.8     47.7    44.9    transistors, extracted track-and-hold
tha_sfdr_stretch           Track-and-hold SFDR, stretch                                                                                                                                                        at least 48 dB, stretch  48.4      42.8     47.7    44.9    transistors, extracted track-and-hold
follower_gain              Self-biased follower small-signal gain                                                                                                                                              at least 0.95 V/V        0.992     1        0.981   0.992   transistors, extracted track-and-hold
follower_startup           Follower outputs and n-well bias within 1/4 LSB, from the start of a 100 ns supply ramp                                                                                             at most 2000 ns                    255                      transistors, extracted track-and-hold
comparator_offset          Comparator input-referred offset sigma, no trim, 20 samples, sigma                                                                                                                  at most 8 mV             5.61                               transistors, extracted track-and-hold
dnl                        DNL from the model fed with the sampled offsets, 20 samples, worst                                                                                                                  at most 0.65 LSB         0.454                              model fed with transistor trip points
inl                        INL from the model fed with the sampled offsets, 20 samples, worst                                                                                                                  at most 0.5 LSB          0.382                              model fed with transistor trip points
model_agreement            Model SNDR against transistor SNDR                                                                                                                                                  at most 1.5 dB           0.628                              model against transistors, extracted track-and-hold
encoder_bench              Encoder bench failures against the model                                                                                                                                            at most 0                0                                  RTL in Icarus
encoder_reset              Encoder outputs unknown after reset                                                                                                                                                 at most 0                0                                  RTL in Icarus
encoder_setup_slack        Encoder worst setup slack, slow and fast corners                                                                                                                                    at least 0 ns            0.555                              routed netlist, OpenROAD
encoder_hold_slack         Encoder worst hold slack, slow and fast corners                                                                                                                                     at least 0 ns            0.114                              routed netlist, OpenROAD
encoder_route              Encoder routing violations                                                                                                                                                          at most 0                0                                  routed netlist, OpenROAD
follower_gain_min          Follower gain at least 0.97, the design's own floor above the specification's 0.95                                                                                                  at least 0.97 V/V        0.992     1        0.981   0.992   transistors, extracted track-and-hold
follower_gain_max          Follower gain at most 1.03, so a full-scale input stays inside the ladder                                                                                                           at most 1.03 V/V         0.992     1        0.981   0.992   transistors, extracted track-and-hold
follower_loop_gain         Loop gain of the cross-coupled extra devices, so the halves never latch                                                                                                             at most 0.1              0.0832    0.0742   0.0898  0.0915  transistors, extracted track-and-hold
mcs_headroom               Smallest Vsd - Vdsat of the follower current source over a full-scale cycle                                                                                                         at least 50 mV           499       254      747     634     transistors, extracted track-and-hold
latch_edge_settling        Settling error of the held output at the latch clock edge, at most 1/4 LSB                                                                                                          at most 12.5 mV          1.09      2.3      5.04    4.03    transistors, extracted track-and-hold
ladder_lsb_low             Smallest LSB of the ladder, within 2 % of 50 mV                                                                                                                                     at least 49 mV           49.8      49.8     49.7    49.8    transistors, extracted track-and-hold
ladder_lsb_high            Largest LSB of the ladder, within 2 % of 50 mV                                                                                                                                      at most 51 mV            49.8      49.8     49.7    49.8    transistors, extracted track-and-hold
comparator_offset_corners  Comparator input-referred offset sigma at slow and fast, 20 samples, sigma                                                                                                          at most 8 mV                       6.17     5.48            transistors, extracted track-and-hold
threshold_error            Largest trip point error of the 15 comparators with no mismatch, at most 1/4 LSB                                                                                                    at most 12.5 mV          1.58      4.84     0.967           transistors, extracted track-and-hold
threshold_error_fs         Largest trip point error with no mismatch at fs, 1.8 V, 27 C                                                                                                                        at most 12.5 mV                                     8.58    transistors, extracted track-and-hold
hold_window                Hold from trk's fall to its rise, so trk rises 0.7 to 1.7 ns after the latch edge                                                                                                   3.2 to 4.2 ns            3.44      3.83     3.25    3.34    transistors, extracted track-and-hold
encoder_clock_edge         enc_clk rises within 0.5 ns of CLK's fall, so the encoder registers t[15:1] half a cycle after the latches fire                                                                     0 to 500 ps              103       140      87.4    92.8    transistors, extracted track-and-hold
latency                    Lag at which the output codes equal an ideal quantization of the held samples, exactly two cycles                                                                                   exactly 2 cycles         2         2        2       2       transistors, extracted track-and-hold
decision_margin            Last comparator decision at least 0.2 ns before the track-and-hold tracks again                                                                                                     at least 0.2 ns          0.509     0.651    0.429   0.457   transistors, extracted track-and-hold
code_error                 Largest distance of a held sample from a threshold that its code puts it on the wrong side of, at most 1/4 LSB, so the preamps have forgotten the tracking swing at the latch edge  at most 12.5 mV          11.9      5.66     14.9    5.67    transistors, extracted track-and-hold
tha_sfdr_mismatch          Track-and-hold SFDR at slow in every mismatch draw, 810 MHz full scale, a record of 20 held samples, extracted, 4 samples, worst                                                    at least 40 dB                     42.7                     transistors, extracted track-and-hold
well_bias_error            Larger of the two n-well to follower output differences at the operating point                                                                                                      at most 30 mV            0.559     0.439    0.687   0.756   transistors, extracted track-and-hold
ext_headroom               Smallest Vsd - Vdsat of the extra devices over a full-scale cycle                                                                                                                   at least 50 mV           366       117      605     491     transistors, extracted track-and-hold
startup_well_error         Larger n-well to output difference at the end of the start-up run                                                                                                                   at most 30 mV                      7.32                     transistors, extracted track-and-hold
startup_follower_vsg       Follower output common mode less the input common mode at the end of start-up, so the outputs end on the ladder                                                                     300 to 700 mV                      663                      transistors, extracted track-and-hold
ladder_dnl                 DNL from the model fed with the 15 trip points of the comparator array with no mismatch, so a wiring slip shows at every corner                                                     at most 0.25 LSB         0.00053   0.00291  0.0129  0.0637  model fed with transistor trip points
ladder_inl                 INL from the model fed with the 15 trip points of the comparator array with no mismatch                                                                                             at most 0.25 LSB         0.000705  0.0041   0.0171  0.0856  model fed with transistor trip points
latch_delay_min            Shortest delay from the latch edge to a thermometer bit, no shorter than the minimum input delay of the encoder's constraints                                                       at least 0.15 ns         0.249     0.327    0.197   0.253   transistors, extracted track-and-hold
latch_delay_max            Longest delay from the latch edge to a thermometer bit, no longer than the maximum input delay of the encoder's constraints                                                         at most 1.25 ns          0.405     0.64     0.299   0.37    transistors, extracted track-and-hold
preamp_gain_low            Smallest preamplifier gain at thresholds 1, 8 and 15                                                                                                                                at least 1.8 V/V         2.06      2.06     1.84    1.99    transistors, extracted track-and-hold
preamp_reset_release       prst_b rises after trk's fall, so the preamp outputs leave balance only once the sample is taken, and within 0.2 ns of it                                                           0 to 200 ps              135       165      127     140     transistors, extracted track-and-hold
held_gain_min              Held amplitude at 809.375 MHz over the 50 ohm source's tone, so a full-scale input reaches the end codes                                                                            at least 0.95 V/V        1         0.966    1.03    1.01    transistors, extracted track-and-hold
held_gain_max              Held amplitude at 809.375 MHz over the 50 ohm source's tone, so a full-scale input stays inside the ladder                                                                          at most 1.03 V/V         1         0.966    1.03    1.01    transistors, extracted track-and-hold
code_min                   Lowest output code of the full-scale converter run, so comparator 1 toggles                                                                                                         at most 0                0         0        0       0       transistors, extracted track-and-hold
code_max                   Highest output code of the full-scale converter run, so comparator 15 toggles                                                                                                       at least 15              15        15       15      15      transistors, extracted track-and-hold
preamp_gain_high           Largest preamplifier gain at thresholds 1, 8 and 15                                                                                                                                 at most 2.2 V/V          2.06      2.07     1.87    2.18    transistors, extracted track-and-hold
encoder_drc                Encoder layout errors in Magic's DRC of the routed GDS                                                                                                                              at most 0                0                                  routed netlist, OpenROAD
=========================  ==================================================================================================================================================================================  =======================  ========  =======  ======  ======  ===================================================
