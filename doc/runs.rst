Runs
====

The CI run
----------

The table of results in the README comes from ``.ci/run`` on a clean clone of commit fc5be97. It ran ``signoff run signoff/squall.toml`` at the sign-off corners typical, slow and fast, and at the project's own corner fs, which the datasheet defines (section Operating conditions). The verdict was SIGNOFF OPEN, with 40 of 41 rows and the 4 planted faults passed, and the one row that failed is in ``signoff/pending``. ``signoff run signoff/tha.toml`` in the same run ended with SIGNOFF PASS. signoff's table marks the rows of ``signoff/squall.toml`` "on the schematic", and its notes name every block but tha as simulated from its SPICE netlist.

The design's own rows
---------------------

The rows below are the design's own, from the reviews of its plan and of the first converter. Their figures come from the same run, with the extracted track-and-hold.

=================================================================================  ================  =====================  =====================  =====================  =====================  ============
Row                                                                                Limit             typical                slow                   fast                   fs                     Bench
=================================================================================  ================  =====================  =====================  =====================  =====================  ============
Follower gain                                                                      0.97 to 1.03      0.992                  1.001                  0.981                  0.992                  follower
Loop gain of the cross-coupling                                                    below 0.1         0.083                  0.074                  0.089                  0.091                  follower
n-well to output difference at the operating point                                 at most 30 mV     0.56 mV                0.44 mV                0.69 mV                0.76 mV                follower
Current source Vsd - Vdsat over a full-scale cycle                                 at least 50 mV    523 mV                 268 mV                 764 mV                 651 mV                 tha
Extra device Vsd - Vdsat over a full-scale cycle                                   at least 50 mV    409 mV                 162 mV                 649 mV                 533 mV                 tha
Held output movement after the latch edge, with kickback                           at most 12.5 mV   5.01 mV                1.63 mV                3.80 mV                3.07 mV                converter
Largest distance of a held sample from a threshold that its code crosses wrongly   at most 12.5 mV   0.68 mV                0.28 mV                5.65 mV                6.01 mV                converter
Latency, codes against an ideal quantization of the held samples                   exactly 2 cycles  2                      2                      2                      2                      converter
Last comparator decision before trk rises                                          at least 0.2 ns   0.58 ns                0.43 ns                0.45 ns                0.45 ns                converter
Delay from the latch edge to a thermometer bit, within the encoder's input delays  0.15 to 1.25 ns   0.24 to 0.32 ns        0.33 to 0.85 ns        0.19 to 0.28 ns        0.24 to 0.37 ns        converter
Largest comparator threshold error, no mismatch                                    at most 12.5 mV   1.59 mV                4.75 mV                0.67 mV                10.03 mV               ladder
DNL and INL from the model, trip points with no mismatch                           at most 0.25 LSB  0.001 and 0.001        0.003 and 0.004        0.016 and 0.022        0.071 and 0.096        ladder
Ladder LSB                                                                         49 to 51 mV       49.75 mV               49.78 mV               49.72 mV               49.75 mV               ladder
Preamplifier gain at thresholds 1, 8 and 15                                        1.8 to 2.2        1.56 to 1.57, not met  1.56 to 1.57, not met  1.42 to 1.45, not met  1.52 to 1.68, not met  ladder
Hold window, trk fall to trk rise                                                  3.2 to 4.2 ns     3.43 ns                3.82 ns                3.24 ns                3.34 ns                clkgen
enc_clk rise after CLK's fall                                                      0 to 500 ps       103 ps                 140 ps                 87 ps                  93 ps                  clkgen
n-well to output difference at the end of start-up                                 at most 30 mV                            1.32 mV                                                              startup
Output common mode less input common mode at the end of start-up                   300 to 700 mV                            667 mV                                                               startup
Track-and-hold SFDR in each of 4 mismatch samples, 810 MHz                         at least 40 dB                           51.17 dB                                                             tha_mismatch
=================================================================================  ================  =====================  =====================  =====================  =====================  ============

Notes on the run
----------------

The converter deck starts with CLK high, so that its operating point is solved in track. Started in hold, as in earlier runs, the floating hold nodes began near ground and the extra devices' gate bias recovered through the whole record, which cost 0.04 dB (fs) to 2.1 dB (typical) of SNDR. The design failures give the details (section Converter record taken while the extra devices' bias recovered). Every converter figure of this run comes from the corrected deck.

In the same run, the follower's output common mode is 0.92 V at typical, 1.11 V at slow, 0.75 V at fast and 0.79 V at fs. The pedestal of one half is 9.8 to 16.5 mV and that of the differential output 4.1 to 5.4 mV. trk falls in 55 to 57 ps, and the dummy lags it by 11 to 38 ps.

The start-up bench cannot show a start-up as long as its row's limit, and a start-up slower than it can show fails the bench, as the design failures explain (section Start-up bench timed out in CI).

Run times
---------

The times below were measured on an 8-core machine with 2.0 GHz Xeon cores, the slower of the machines of the project's kind, in the ``.ci/run`` of commit fc5be97 on a clean clone. Each bench's CPU time is that of every process that ran in its run folder (ngspice, and OpenROAD and Yosys for the encoder flow), read from the operating system once every half second while it ran. Nothing else ran beside it. Earlier runs of the same benches differed by up to a quarter with the same figures.

========================================================================  ========  ==========  ============  ==========  =====
Bench                                                                     Time-out  typical     slow          fast        fs
========================================================================  ========  ==========  ============  ==========  =====
converter                                                                 40 min    188 s       190 s         190 s       184 s
tha                                                                       80 min    388 s       396 s         381 s       387 s
tha, in ``signoff/tha.toml``                                              80 min    321 s       345 s         327 s
tha_mismatch, one sample                                                  30 min                119 to 130 s
startup                                                                   75 min                344 s
model (the converter and the block runs, without the model's own Python)  90 min    379 s
follower                                                                  30 min    16 s        15 s          15 s        11 s
ladder                                                                    30 min    21 s        29 s          25 s        23 s
clkgen                                                                    30 min    48 s        47 s          43 s        45 s
statics, one sample                                                       5 min     14 to 22 s  11 to 17 s    10 to 15 s
encoder flow                                                              40 min    137 s
========================================================================  ========  ==========  ============  ==========  =====

The encoder bench (2 min time-out) ended too soon for the half-second sampling to catch it in this run. In the run of commit f0ff421 it took 3 s. The planted faults reran the follower at four corners twice (51 and 46 s) and the ladder at four corners (86 s). The processes in the project's root (the package install, the unit tests, the post scripts and the model's Python) took 127 s in all. The whole of ``.ci/run`` took 19 minutes 58 seconds of wall time and 105.4 minutes of CPU (``/usr/bin/time``). Each bench's time-out is at least four times its CPU time on a machine 2.5 times slower.

Longer runs
-----------

Four longer runs are make targets outside CI, and each writes a record in ``doc/`` that gives its command and its figures. The records were last made with the circuit and layout of commit 8f95864.

======================================  =====================  =================================================================
Record                                  Written by             Track-and-hold
======================================  =====================  =================================================================
Crossed corners                         ``make crossed``       extracted
trk fall time and dummy width           ``make sweep-trk``     schematic, because the sweep resizes the dummy there
Offset and linearity yield              ``make yield``         extracted
Track-and-hold SFDR under mismatch      ``make tha-mismatch``  extracted
======================================  =====================  =================================================================

Track-and-hold mismatch
-----------------------

The held output cancels the second harmonic of each half (-24 dBc alone at slow) only while the halves match, which is why the row draws mismatch. Every finger of the extracted cell is a device with its own draw. The short bench ``benches/tha_mismatch.sp`` behind Track-and-hold SFDR under mismatch runs one cycle of warm-up and no pedestal steps. Its tone folds to 10 MHz, beside the 9.375 MHz of the tha bench, and its nominal SFDR at slow is 53.26 dB against the tha bench's 53.32 dB.
