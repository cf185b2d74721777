Crossed corners
===============

These figures come from the track-and-hold extracted from its layout and the other blocks' schematics, at the crossings of process, supply, temperature and passive corners that the sign-off corners (typical, slow and fast) leave out. Each block's shortest bench (follower, tha, ladder, clkgen) runs once at each crossing, and every project and specification row that those benches print is judged by ``signoff sim``. A missed row is shown in bold.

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
     - 43.394 dB
     - 45.863 dB
     - 53.661 dB
     - 54.724 dB
     - 49.585 dB
     - 49.587 dB
     - 45.551 dB
   * - Track-and-hold SFDR, stretch (at least 48)
     - **43.394 dB, missed on the schematic (stretch)**
     - **45.863 dB, missed on the schematic (stretch)**
     - 53.661 dB
     - 54.724 dB
     - 49.585 dB
     - 49.587 dB
     - **45.551 dB, missed on the schematic (stretch)**
   * - Self-biased follower small-signal gain (at least 0.95)
     - 0.99438 V/V
     - 0.9848 V/V
     - 0.99935 V/V
     - 1.0017 V/V
     - 0.98929 V/V
     - 0.9958 V/V
     - 0.9967 V/V
   * - Follower gain at least 0.97, the design's own floor above the specification's 0.95 (at least 0.97)
     - 0.99438 V/V
     - 0.9848 V/V
     - 0.99935 V/V
     - 1.0017 V/V
     - 0.98929 V/V
     - 0.9958 V/V
     - 0.9967 V/V
   * - Follower gain at most 1.03, so a full-scale input stays inside the ladder (at most 1.03)
     - 0.99438 V/V
     - 0.9848 V/V
     - 0.99935 V/V
     - 1.0017 V/V
     - 0.98929 V/V
     - 0.9958 V/V
     - 0.9967 V/V
   * - Loop gain of the cross-coupled extra devices, so the halves never latch (at most 0.1)
     - 0.084288
     - 0.093316
     - 0.086699
     - 0.077473
     - 0.092549
     - 0.079601
     - 0.095124
   * - Smallest Vsd - Vdsat of the follower current source over a full-scale cycle (at least 50)
     - 394.81 mV
     - 572.71 mV
     - 623.99 mV
     - 254.48 mV
     - 753.41 mV
     - 382.04 mV
     - 636.96 mV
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
     - 1.4965 mV
     - 0.76631 mV
     - 1.8951 mV
     - 6.5959 mV
     - 3.9995 mV
     - 3.8934 mV
     - 10.033 mV
   * - Largest trip point error with no mismatch at fs, 1.8 V, 27 C (at most 12.5)
     - 1.4965 mV
     - 0.76631 mV
     - 1.8951 mV
     - 6.5959 mV
     - 3.9995 mV
     - 3.8934 mV
     - 10.033 mV
   * - Hold from trk's fall to its rise, so trk rises 0.7 to 1.7 ns after the latch edge (at least 3.2, at most 4.2)
     - 3.7609 ns
     - 3.4405 ns
     - 3.4417 ns
     - 3.7313 ns
     - 3.6474 ns
     - 3.7763 ns
     - 3.473 ns
   * - enc_clk rises within 0.5 ns of CLK's fall, so the encoder registers t[15:1] half a cycle after the latches fire (at least 0, at most 500)
     - 119.62 ps
     - 97.453 ps
     - 93.456 ps
     - 139.88 ps
     - 87.378 ps
     - 116.18 ps
     - 92.767 ps
   * - Larger of the two n-well to follower output differences at the operating point (at most 30)
     - 0.46045 mV
     - 0.68312 mV
     - 0.63897 mV
     - 0.43881 mV
     - 0.68657 mV
     - 0.39591 mV
     - 0.75584 mV
   * - Smallest Vsd - Vdsat of the extra devices over a full-scale cycle (at least 50)
     - 264.27 mV
     - 437.25 mV
     - 482.04 mV
     - 122.38 mV
     - 617.31 mV
     - 247.41 mV
     - 498.78 mV
   * - Smallest preamplifier gain at thresholds 1, 8 and 15 (at least 1.8)
     - **1.5606 V/V, missed on the schematic**
     - **1.3953 V/V, missed on the schematic**
     - **1.559 V/V, missed on the schematic**
     - **1.4141 V/V, missed on the schematic**
     - **1.5566 V/V, missed on the schematic**
     - **1.5501 V/V, missed on the schematic**
     - **1.5158 V/V, missed on the schematic**
   * - Largest preamplifier gain at thresholds 1, 8 and 15 (at most 2.2)
     - 1.5636 V/V
     - 1.4244 V/V
     - 1.5631 V/V
     - 1.4178 V/V
     - 1.6321 V/V
     - 1.5524 V/V
     - 1.6807 V/V
