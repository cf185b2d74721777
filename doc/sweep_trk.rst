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
     - 84.0
     - -3.3
     - 19.07
     - 5.85
     - 42.5
   * - 5
     - 20
     - 84.0
     - 11.0
     - 8.65
     - 3.23
     - 42.3
   * - 5
     - 24
     - 84.0
     - 25.2
     - 1.50
     - 0.62
     - 42.3
   * - 10
     - 16
     - 53.7
     - 14.2
     - 19.67
     - 8.10
     - 43.1
   * - 10 (nominal)
     - 20
     - 53.7
     - 28.6
     - 9.33
     - 5.36
     - 43.2
   * - 10
     - 24
     - 53.7
     - 42.6
     - 0.82
     - 2.70
     - 42.9
   * - 20
     - 16
     - 44.1
     - 11.7
     - 20.18
     - 8.88
     - 42.9
   * - 20
     - 20
     - 44.1
     - 26.1
     - 9.86
     - 6.13
     - 42.8
   * - 20
     - 24
     - 44.1
     - 40.1
     - 0.23
     - 3.43
     - 42.9
