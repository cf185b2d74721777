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
     - 20.68
     - 6.15
     - 56.0
   * - 5
     - 20
     - 83.2
     - 11.6
     - 10.21
     - 3.80
     - 56.1
   * - 5
     - 24
     - 83.2
     - 25.7
     - 0.17
     - 1.48
     - 55.1
   * - 10
     - 16
     - 53.3
     - 14.4
     - 21.61
     - 8.05
     - 55.4
   * - 10 (nominal)
     - 20
     - 53.3
     - 28.6
     - 11.02
     - 5.59
     - 55.8
   * - 10
     - 24
     - 53.3
     - 42.6
     - 0.63
     - 3.15
     - 56.4
   * - 20
     - 16
     - 43.8
     - 11.7
     - 22.55
     - 8.82
     - 55.1
   * - 20
     - 20
     - 43.8
     - 26.0
     - 12.03
     - 6.35
     - 55.3
   * - 20
     - 24
     - 43.8
     - 40.0
     - 1.63
     - 3.96
     - 56.8
