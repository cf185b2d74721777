Drawn track-and-hold
====================

.. image:: tha_layout.png

The track-and-hold core is drawn by ``layout/tha.py`` with klayout.db into ``build/gds/tha.gds`` (``make gds``). The cell is 51.40 by 141.75 um. Its halves are mirrored about the vertical axis wherever their nets do not interleave. ``make layout-picture`` draws the picture above with ``layout/plot.py``.

Floor plan
----------

From the bottom up, the cell holds:

- the sampling switches, each with its half-size dummy beside it, in one substrate ring
- the hold capacitors of both halves, one common-centroid array of 6 um cap_mim_m3_1 units on a vss plate
- each follower and its replica, each in an n-well of its own inside an n-tap ring, the pair inside a substrate ring, with the 4.12 um neutralization unit beside them
- the current sources of both halves interdigitated in one row, with the replica sources and extra devices at its ends, all in one vdd well
- the coupling capacitors of both halves, one common-centroid array of 6.2 um units
- the two 300 kohm bias resistors as a matched pair beside the axis, each twelve res_high_po stripes 0.35 um wide, with a dummy stripe outside each

Capacitor arrays
----------------

Each capacitor array has six columns and four rows. The four units of each half fill the inner two rows as a checkerboard with the other half's, so both centroids lie on the axis at the same height, and the sixteen places around them hold dummy units of the same size. Both plates of every dummy are tied to vss, and LVS drops it as a shorted device.

Each half reaches its units through the gaps between them, on met4 for the top plates and, in the coupling array, on met2 for the split bottom plates. No met3 runs inside an array, because Magic wants any met3 that is not a unit's own plate 1.34 um clear of its capm. The neutralization units stay single units, mirrored about the axis, because a gradient between them moves the held amplitude of one half by well under a part in a thousand.

Devices and rings
-----------------

Each switch is drawn as six gate fingers and each dummy as three, all 6.67 um long. The hold node is on the three inner drains of the switch and on all four strips of the dummy, so both ends of the dummy's diffusion are on the hold node. Every gate finger has a poly contact at both ends, and the two ends are joined in met1. The estimated delay along a finger, half its poly resistance times half its gate capacitance, is then about 3.6 ps (4.6 ps at slow), against about 14 ps with a contact at one end only, and the contact at each end adds about 1 ps. Capacitance-only extraction does not show this delay.

The followers and replicas have a poly stripe on field at each end, tied in li to their own n-tap ring. They are not dummy transistors, because ext2spice gives a transistor whose source and drain are one net that net's whole diffusion area again. The current source drains run p n n p n p p n from the left, so both halves share one centroid and each is the other's mirror. Every ring carries met1 on all four sides, and a met3 rail at each edge takes vss to the rings, the hold plate and the dummies.

Symmetry checks
---------------

The nets that join the halves cross the axis in three bands, each under 2.6 um tall: the hold nets under the hold array, the output bars in the current source row and the gate nets above the coupling array. The two halves use different layers there, and ``tests/test_layout.py`` leaves only those layers in those bands out of its mirror check. It also checks that the centroids of each half's hold and coupling units lie on the axis within 5 nm, that every switch and dummy finger is contacted at both ends and joined in metal, and that the drawn widths, lengths and finger counts are those of ``cells/tha.sp``. LVS alone would pass another finger count, because it merges parallel fingers. Every port and the hold, well and gate nets are labelled in the top cell.

Sign-off
--------

``signoff/tha.toml`` signs the cell off. The kit's KLayout deck and Magic find no DRC error, netgen matches the cell to ``cells/tha.sp``, and the tha bench runs on the extracted netlist at typical, slow and fast. In the ``.ci/run`` of commit 427f95e that bench gave the same SFDR at those corners as the tha bench of ``signoff/squall.toml`` (48.35, 42.79 and 47.67 dB), which the table of results in the README lists, and the configuration ended with SIGNOFF PASS. The planted fault of ``signoff/tha.toml`` leaves the dummy gates unconnected, and LVS fails on it.

``signoff/squall.toml`` gives tha its layout, so every bench there runs the extracted track-and-hold. The planted faults of the follower change ``cells/tha.sp`` and ``layout/tha.py`` together, and ``make gds`` redraws the cell in the faulted copy.

Wiring
------

The track-and-hold's schematic carries no estimated wire loads. The 40 fF estimate of the wire along the preamp array sits on each output one level up, in ``cells/flash.sp``, ``cells/tha_load.sp`` and the ladder bench. The 40 fF estimates of the follower n-well junctions are replaced by what Magic extracts.

Magic extracts 412.8 fF of wiring capacitance in the cell (``tha.wiring_fF``), but not all of it is wiring. Magic counts the met4 plate over the met3 plate inside every MIM unit (4.2 fF for a 6 um unit), which the kit's MIM model already holds. That is 69.2 fF in all, of which 16.8 fF is on each hold node, 16.2 fF between each extra device gate and the opposite output and 1.7 fF between each hold node and the opposite output. Without the plates the wiring is 343.7 fF. Its largest parts are 38 fF from vdd to vss, 25 fF from each output to vss, 23.5 fF on each well, 20.5 to 21 fF from each hold node to vss and 13 to 14 fF from each extra device gate to vss. The first drawing, with each half's capacitors on its own side, had 252 fF without the plates.

ext2spice also gives one finger of each dummy switch, whose source and drain are both the hold node, the whole hold node's diffusion again, which the switch and dummy fingers already list. That is 11.0 um2 and 70 um of extra diffusion on each hold node, about 14.6 fF of junction at the 0.43 V input common mode. It is not part of the wiring figure, but every run on the extracted cell carries it, so the hold nodes there are loaded slightly more than on silicon.

The figures of this section come from ``make wiring`` on the layout of commit 675baa5, which extracts the cell with ``signoff extract signoff/tha.toml tha`` and reads ``build/extracted/tha.spice`` with ``python3 -m squall.wiring``.

Schematic against extracted
---------------------------

The table sets each row that the track-and-hold moves on the schematic beside the same row on the extracted cell, both with the circuit and layout of commit 8f95864. The schematic figures come from ``make schematic-figures``, which runs every bench with ``signoff sim ... --schematic`` and exits 1 while a row is missed (the preamplifier gain). The extracted ones come from the ``.ci/run`` of commit fc5be97. Rows that the track-and-hold does not move (the ladder, thresholds, clocks and preamplifier gain) change by less than 0.2 mV, 0.01 ns or 0.002. After ``make schematic-figures`` and ``make signoff``, this command prints the table:

::

   python3 -m squall.compare build/signoff/squall-schematic/spec/values.csv build/signoff/squall/spec/values.csv

==========================================================  =======================  =======================  =======================  =======================
Row                                                         typical                  slow                     fast                     fs
==========================================================  =======================  =======================  =======================  =======================
SNDR (dB)                                                   24.47 to 24.89 (+0.42)   24.80 to 24.92 (+0.12)   24.82 to 24.27 (-0.55)   25.79 to 24.82 (-0.97)
Track-and-hold SFDR (dB)                                    53.84 to 55.62 (+1.78)   55.79 to 53.32 (-2.47)   50.10 to 51.15 (+1.05)   48.68 to 48.50 (-0.18)
Follower gain                                               0.997 to 0.992 (-0.005)  1.005 to 1.001 (-0.004)  0.987 to 0.981 (-0.006)  0.998 to 0.992 (-0.006)
Loop gain of the cross-coupling                             0.087 to 0.083 (-0.004)  0.077 to 0.074 (-0.003)  0.094 to 0.089 (-0.005)  0.096 to 0.091 (-0.005)
n-well to output difference (mV)                            0.56 to 0.56 (+0.00)     0.51 to 0.44 (-0.07)     1.50 to 0.69 (-0.81)     1.62 to 0.76 (-0.86)
Current source Vsd - Vdsat (mV)                             521.2 to 523.2 (+2.1)    268.5 to 268.3 (-0.2)    759.5 to 763.6 (+4.2)    646.7 to 651.0 (+4.2)
Extra device Vsd - Vdsat (mV)                               399.4 to 409.4 (+10.0)   158.6 to 162.0 (+3.4)    633.3 to 649.0 (+15.6)   521.7 to 533.1 (+11.4)
Held output movement after the latch edge (mV)              4.01 to 5.01 (+1.00)     2.25 to 1.63 (-0.63)     2.66 to 3.80 (+1.14)     2.60 to 3.07 (+0.47)
Distance of a wrongly coded sample from its threshold (mV)  1.24 to 0.68 (-0.56)     0.00 to 0.28 (+0.28)     3.00 to 5.65 (+2.64)     7.78 to 6.01 (-1.76)
Last comparator decision before trk rises (ns)              0.57 to 0.58 (+0.01)     0.55 to 0.43 (-0.12)     0.43 to 0.45 (+0.02)     0.44 to 0.45 (+0.01)
Total power (mW)                                            6.01 to 6.02 (+0.01)
Start-up (ns)                                                                        230 to 230 (+0)
n-well to output difference after start-up (mV)                                      2.01 to 1.32 (-0.69)
==========================================================  =======================  =======================  =======================  =======================

Beside the MIM plates, each output carries about 38 fF of extracted wiring to the supplies and its neighbours, and each hold node the 21 to 22 fF to vss given under Wiring. SFDR moves by up to 2.5 dB either way (it falls at slow and fs and rises at typical and fast), and stays above the 48 dB stretch at every corner. SNDR moves by up to 1 dB and stays above the 23 dB stretch. The 64-sample record is that sensitive, as a tighter time step alone showed (design failures, section Converter record taken while the extra devices' bias recovered). The last comparator decision at slow comes 0.12 ns later on the extracted cell and still meets its 0.2 ns row. No row is missed.
