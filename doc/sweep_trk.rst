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
     - -2.5
     - 18.73
     - 6.58
     - 41.3
   * - 5
     - 20
     - 83.2
     - 11.7
     - 8.49
     - 3.82
     - 41.3
   * - 5
     - 24
     - 83.2
     - 25.8
     - 1.45
     - 1.12
     - 41.1
   * - 10
     - 16
     - 53.3
     - 14.5
     - 19.24
     - 8.61
     - 42.1
   * - 10 (nominal)
     - 20
     - 53.3
     - 28.8
     - 8.92
     - 5.80
     - 42.1
   * - 10
     - 24
     - 53.3
     - 42.8
     - 0.98
     - 3.00
     - 42.0
   * - 20
     - 16
     - 43.9
     - 11.8
     - 19.61
     - 9.23
     - 41.8
   * - 20
     - 20
     - 43.8
     - 26.1
     - 9.45
     - 6.44
     - 41.9
   * - 20
     - 24
     - 43.8
     - 40.1
     - 0.51
     - 3.56
     - 41.8
