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
     - 43.592 dB
     - 45.563 dB
     - 50.686 dB
     - 53.322 dB
     - 48.658 dB
     - 49.938 dB
     - 45.197 dB
   * - Track-and-hold SFDR, stretch (at least 48)
     - **43.592 dB, missed on the schematic (stretch)**
     - **45.563 dB, missed on the schematic (stretch)**
     - 50.686 dB
     - 53.322 dB
     - 48.658 dB
     - 49.938 dB
     - **45.197 dB, missed on the schematic (stretch)**
   * - Self-biased follower small-signal gain (at least 0.95)
     - 0.99501 V/V
     - 0.98614 V/V
     - 1.0006 V/V
     - 1.0024 V/V
     - 0.99035 V/V
     - 0.99613 V/V
     - 0.99831 V/V
   * - Follower gain at least 0.97, the design's own floor above the specification's 0.95 (at least 0.97)
     - 0.99501 V/V
     - 0.98614 V/V
     - 1.0006 V/V
     - 1.0024 V/V
     - 0.99035 V/V
     - 0.99613 V/V
     - 0.99831 V/V
   * - Follower gain at most 1.03, so a full-scale input stays inside the ladder (at most 1.03)
     - 0.99501 V/V
     - 0.98614 V/V
     - 1.0006 V/V
     - 1.0024 V/V
     - 0.99035 V/V
     - 0.99613 V/V
     - 0.99831 V/V
   * - Loop gain of the cross-coupled extra devices, so the halves never latch (at most 0.1)
     - 0.08495
     - 0.094528
     - 0.087833
     - 0.078326
     - 0.093404
     - 0.080084
     - 0.096453
   * - Smallest Vsd - Vdsat of the follower current source over a full-scale cycle (at least 50)
     - 391.23 mV
     - 565.53 mV
     - 617.84 mV
     - 251.15 mV
     - 748.03 mV
     - 378.68 mV
     - 632.28 mV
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
     - 1.4888 mV
     - 0.75956 mV
     - 1.9087 mV
     - 6.56 mV
     - 3.936 mV
     - 3.8714 mV
     - 9.8745 mV
   * - Largest trip point error with no mismatch at fs, 1.8 V, 27 C (at most 12.5)
     - 1.4888 mV
     - 0.75956 mV
     - 1.9087 mV
     - 6.56 mV
     - 3.936 mV
     - 3.8714 mV
     - 9.8745 mV
   * - Hold from trk's fall to its rise, so trk rises 0.7 to 1.7 ns after the latch edge (at least 3.2, at most 4.2)
     - 3.7594 ns
     - 3.4394 ns
     - 3.4406 ns
     - 3.7293 ns
     - 3.6465 ns
     - 3.7748 ns
     - 3.4719 ns
   * - enc_clk rises within 0.5 ns of CLK's fall, so the encoder registers t[15:1] half a cycle after the latches fire (at least 0, at most 500)
     - 119.63 ps
     - 97.454 ps
     - 93.457 ps
     - 139.88 ps
     - 87.379 ps
     - 116.18 ps
     - 92.769 ps
   * - Larger of the two n-well to follower output differences at the operating point (at most 30)
     - 0.40989 mV
     - 1.496 mV
     - 1.5133 mV
     - 0.50548 mV
     - 1.4972 mV
     - 0.66406 mV
     - 1.6161 mV
   * - Smallest Vsd - Vdsat of the extra devices over a full-scale cycle (at least 50)
     - 256.94 mV
     - 425.49 mV
     - 472.38 mV
     - 116.82 mV
     - 610.07 mV
     - 241.51 mV
     - 488.19 mV
   * - Smallest preamplifier gain at thresholds 1, 8 and 15 (at least 1.8)
     - **1.5606 V/V, missed on the schematic**
     - **1.3961 V/V, missed on the schematic**
     - **1.5591 V/V, missed on the schematic**
     - **1.4154 V/V, missed on the schematic**
     - **1.557 V/V, missed on the schematic**
     - **1.5506 V/V, missed on the schematic**
     - **1.5163 V/V, missed on the schematic**
   * - Largest preamplifier gain at thresholds 1, 8 and 15 (at most 2.2)
     - 1.5637 V/V
     - 1.4249 V/V
     - 1.5631 V/V
     - 1.4191 V/V
     - 1.6313 V/V
     - 1.5528 V/V
     - 1.6795 V/V
