trk fall time and dummy width
=============================

The sampling switch of the track-and-hold is 40 um wide and its dummy is driven by trk_b. This sweep changes the width of the NMOS that pulls trk down in the clock generator (which sets trk's fall time) and the width of both dummy switches, and runs the ``tha`` and ``clkgen`` benches at the slow corner (ss, 1.71 V, -40 C) on the schematic. Every other device is as drawn in ``cells/``. The nominal case is a 10 um driver with 20 um dummies. The track-and-hold SFDR limit is 40 dB.

This file is written by ``make sweep-trk`` (``squall/sweep_trk.py``). Do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - trk driver (um)
     - dummy (um)
     - trk fall, 90 to 10 % (ps)
     - dummy skew (ps)
     - pedestal, one half (mV)
     - pedestal, differential (mV)
     - SFDR (dB)
   * - 5
     - 16
     - 83.2
     - -2.3
     - 22.31
     - -31.28
     - 43.5
   * - 5
     - 20
     - 83.2
     - 11.9
     - 11.64
     - -34.07
     - 43.6
   * - 5
     - 24
     - 83.2
     - 26.0
     - 1.16
     - -36.78
     - 43.5
   * - 10
     - 16
     - 53.3
     - 14.7
     - 23.57
     - -29.61
     - 44.5
   * - 10 (nominal)
     - 20
     - 53.3
     - 29.0
     - 11.47
     - -34.28
     - 44.9
   * - 10
     - 24
     - 53.2
     - 43.0
     - 2.22
     - -35.38
     - 44.6
   * - 20
     - 16
     - 43.9
     - 12.0
     - 24.77
     - -28.58
     - 44.6
   * - 20
     - 20
     - 43.9
     - 26.3
     - 14.02
     - -31.52
     - 44.7
   * - 20
     - 24
     - 43.9
     - 40.3
     - 3.50
     - -34.37
     - 44.9
