Runs
====

The CI run
----------

The table of results in the README comes from ``.ci/run`` on a clean clone of commit 427f95e, with a copy of ``shared/`` beside it and an empty HOME. It ran ``signoff run signoff/squall.toml`` at the sign-off corners typical, slow and fast, and at the project's own corner fs, which the datasheet defines (section Operating conditions). The verdict was SIGNOFF OPEN, with 46 of 47 rows and the 4 planted faults passed. The one row that failed, ``code_error`` at fast, is in ``signoff/pending`` as out of reach with three recorded attempts. signoff's table marks the rows of ``signoff/squall.toml`` "on the schematic", and its notes name every block but tha as simulated from its SPICE netlist. ``signoff run signoff/tha.toml`` in the same run ended with SIGNOFF PASS. An earlier run of commit 44d3e03, whose cells are the same, gave a byte-identical ``values.csv``.

The design's own rows
---------------------

The design's own rows, from the reviews of its plan, of the first converter and of the comparator array's load, are in the datasheet's table of rows (section Characteristics), beside the specification's, with the figures of the same run at every corner.

Notes on the run
----------------

The converter deck starts with CLK high, so that its operating point is solved in track. Started in hold, as in earlier runs, the floating hold nodes began near ground and the extra devices' gate bias recovered through the whole record, which cost 0.04 dB (fs) to 2.1 dB (typical) of SNDR. The design failures give the details (section Converter record taken while the extra devices' bias recovered). Every converter figure of this run comes from the corrected deck.

In the same run, the follower's output common mode is 0.92 V at typical, 1.11 V at slow, 0.75 V at fast and 0.78 V at fs. The pedestal of one half is 11.7 to 21.2 mV, and the differential output held from a full-scale DC input lies 11.7 to 32.3 mV below its tracked level (the smaller neutralization capacitor no longer offsets the follower's charge at DC as the 125 fF one did). trk falls in 55 to 57 ps, and the dummy lags it by 12 to 39 ps. prst_b releases the preamp outputs 127 to 165 ps after trk falls.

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

The ``.ci/run`` of commit 427f95e ran while ``make yield`` and ``make sweep-trk`` used another 8 of the machine's cores, so its CPU times below, read the same way, are higher than on an idle machine and serve as upper bounds. The whole run took 36 min 3 s of wall time and 134 CPU-minutes (``/usr/bin/time``), which says nothing of an idle run.

========================================================================  ========  ==========  ============  ==========  =====
Bench, commit 427f95e, loaded machine                                     Time-out  typical     slow          fast        fs
========================================================================  ========  ==========  ============  ==========  =====
converter                                                                 40 min    250 s       248 s         238 s       241 s
tha                                                                       80 min    479 s       522 s         466 s       473 s
tha_mismatch, one sample                                                  30 min                147 to 159 s
startup                                                                   75 min                495 s
model (the converter and the block runs, without the model's own Python)  90 min    483 s
follower                                                                  30 min    18 s        17 s          15 s        18 s
ladder                                                                    30 min    31 s        34 s          29 s        31 s
clkgen                                                                    30 min    54 s        56 s          53 s        55 s
statics, one sample, all three corners                                    5 min     15 to 21 s
encoder flow                                                              40 min    179 s
========================================================================  ========  ==========  ============  ==========  =====

Longer runs
-----------

Four longer runs are make targets outside CI, and each writes a record in ``doc/`` that gives its command and its figures. The crossed corners, the trk sweep and the mismatch record were last made with the circuit and layout of commit b856911, and the yield record with those of commit 427f95e, which differ from b856911 only in the planted faults. ``make wiring`` ran on the layout of commit 675baa5, which those commits keep.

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

The held output cancels the second harmonic of each half (-24 dBc alone at slow) only while the halves match, which is why the row draws mismatch. Every finger of the extracted cell is a device with its own draw. The short bench ``benches/tha_mismatch.sp`` behind Track-and-hold SFDR under mismatch runs one cycle of warm-up and no pedestal steps. Its tone folds to 10 MHz, beside the 9.375 MHz of the tha bench. In the record of commit b856911 the 20 samples at slow give 41.84 to 43.46 dB, against 42.79 dB for the tha bench with no mismatch in the ``.ci/run`` of commit 427f95e.
