Crossed corners
===============

These figures come from the schematic, at the crossings of process, supply, temperature and passive corners that the sign-off corners (typical, slow and fast) leave out. Each block's shortest bench (follower, tha, ladder, clkgen) runs once at each crossing, and every project and specification row that those benches print is judged by ``signoff sim``. A missed row is shown in bold.

This file is written by ``make crossed`` (``squall/crossed.py``), which runs ``signoff sim benches/crossed.toml follower tha ladder clkgen --corner CORNER --out build/crossed/CORNER -j N`` for each crossing. Do not edit it by hand.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ss_hot
     - ff_low_hot
     - ff_cold
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - Corner
     - ss, 1.71 V, 85 C, res and cap high
     - ff, 1.71 V, 85 C, res and cap low
     - ff, 1.89 V, -40 C, res and cap low
     - ss, 1.71 V, -40 C, res and cap low
     - ff, 1.89 V, 85 C, res and cap high
     - sf, 1.8 V, 27 C
     - fs, 1.8 V, 27 C
   * - Track-and-hold SFDR at the held output, full scale, 809.375 MHz (at least 40)
     - 44.599 dB
     - 45.34 dB
     - 50.936 dB
     - 52.988 dB
     - 47.791 dB
     - 50.577 dB
     - 44.484 dB
   * - Track-and-hold SFDR, stretch (at least 48)
     - **44.599 dB, missed on the schematic (stretch)**
     - **45.34 dB, missed on the schematic (stretch)**
     - 50.936 dB
     - 52.988 dB
     - **47.791 dB, missed on the schematic (stretch)**
     - 50.577 dB
     - **44.484 dB, missed on the schematic (stretch)**
   * - Self-biased follower small-signal gain (at least 0.95)
     - 0.99443 V/V
     - 0.98506 V/V
     - 0.99965 V/V
     - 1.0019 V/V
     - 0.98922 V/V
     - 0.99548 V/V
     - 0.99737 V/V
   * - Follower gain at least 0.97, the design's own floor above the specification's 0.95 (at least 0.97)
     - 0.99443 V/V
     - 0.98506 V/V
     - 0.99965 V/V
     - 1.0019 V/V
     - 0.98922 V/V
     - 0.99548 V/V
     - 0.99737 V/V
   * - Follower gain at most 1.03, so a full-scale input stays inside the ladder (at most 1.03)
     - 0.99443 V/V
     - 0.98506 V/V
     - 0.99965 V/V
     - 1.0019 V/V
     - 0.98922 V/V
     - 0.99548 V/V
     - 0.99737 V/V
   * - Loop gain of the cross-coupled extra devices, so the halves never latch (at most 0.1)
     - 0.085116
     - 0.094652
     - 0.088093
     - 0.078598
     - 0.093501
     - 0.080301
     - 0.096553
   * - Smallest Vsd - Vdsat of the follower current source over a full-scale cycle (at least 50)
     - 418.46 mV
     - 592.9 mV
     - 646.14 mV
     - 278.95 mV
     - 775.05 mV
     - 406.57 mV
     - 659.7 mV
   * - Smallest LSB of the ladder, within 2 % of 50 mV (at least 49)
     - 49.787 mV
     - 49.719 mV
     - 49.706 mV
     - 49.705 mV
     - 49.788 mV
     - 49.752 mV
     - 49.752 mV
   * - Largest LSB of the ladder, within 2 % of 50 mV (at most 51)
     - 49.787 mV
     - 49.719 mV
     - 49.706 mV
     - 49.705 mV
     - 49.788 mV
     - 49.752 mV
     - 49.752 mV
   * - Largest trip point error of the 15 comparators with no mismatch, at most 1/4 LSB (at most 12.5)
     - 1.5009 mV
     - 3.0459 mV
     - 1.9769 mV
     - 6.4726 mV
     - 8.5075 mV
     - 3.8504 mV
     - **18.518 mV, missed on the schematic**
   * - Largest trip point error with no mismatch at fs, 1.8 V, 27 C (at most 12.5)
     - 1.5009 mV
     - 3.0459 mV
     - 1.9769 mV
     - 6.4726 mV
     - 8.5075 mV
     - 3.8504 mV
     - **18.518 mV, missed on the schematic**
   * - Hold from trk's fall to its rise, so trk rises 0.7 to 1.7 ns after the latch edge (at least 3.2, at most 4.2)
     - 3.7592 ns
     - 3.4392 ns
     - 3.4407 ns
     - 3.729 ns
     - 3.6466 ns
     - 3.7748 ns
     - 3.4717 ns
   * - enc_clk rises within 0.5 ns of CLK's fall, so the encoder registers t[15:1] half a cycle after the latches fire (at least 0, at most 500)
     - 119.63 ps
     - 97.454 ps
     - 93.457 ps
     - 139.88 ps
     - 87.379 ps
     - 116.18 ps
     - 92.769 ps
   * - Larger of the two n-well to follower output differences at the operating point (at most 30)
     - 0.40741 mV
     - 1.495 mV
     - 1.5128 mV
     - 0.50218 mV
     - 1.4961 mV
     - 0.65887 mV
     - 1.6129 mV
   * - Smallest Vsd - Vdsat of the extra devices over a full-scale cycle (at least 50)
     - 283.13 mV
     - 452.61 mV
     - 500.47 mV
     - 145 mV
     - 637.73 mV
     - 268.73 mV
     - 515.44 mV
   * - Smallest preamplifier gain at thresholds 1, 8 and 15 (at least 1.8)
     - **1.5605 V/V, missed on the schematic**
     - **1.3977 V/V, missed on the schematic**
     - **1.5573 V/V, missed on the schematic**
     - **1.4084 V/V, missed on the schematic**
     - **1.5601 V/V, missed on the schematic**
     - **1.5484 V/V, missed on the schematic**
     - **1.5205 V/V, missed on the schematic**
   * - Largest preamplifier gain at thresholds 1, 8 and 15 (at most 2.2)
     - 1.5684 V/V
     - 1.4557 V/V
     - 1.5647 V/V
     - 1.4135 V/V
     - 1.7021 V/V
     - 1.5505 V/V
     - 1.7578 V/V
