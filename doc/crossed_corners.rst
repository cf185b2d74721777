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
     - 41.61 dB
     - 45.947 dB
     - 49.918 dB
     - 48.953 dB
     - 47.684 dB
     - 44.693 dB
     - 44.862 dB
   * - Track-and-hold SFDR, stretch (at least 48)
     - **41.61 dB, missed on the schematic (stretch)**
     - **45.947 dB, missed on the schematic (stretch)**
     - 49.918 dB
     - 48.953 dB
     - **47.684 dB, missed on the schematic (stretch)**
     - **44.693 dB, missed on the schematic (stretch)**
     - **44.862 dB, missed on the schematic (stretch)**
   * - Self-biased follower small-signal gain (at least 0.95)
     - 0.99083 V/V
     - 0.98001 V/V
     - 0.99471 V/V
     - 0.99763 V/V
     - 0.98534 V/V
     - 0.99203 V/V
     - 0.9921 V/V
   * - Follower gain at least 0.97, the design's own floor above the specification's 0.95 (at least 0.97)
     - 0.99083 V/V
     - 0.98001 V/V
     - 0.99471 V/V
     - 0.99763 V/V
     - 0.98534 V/V
     - 0.99203 V/V
     - 0.9921 V/V
   * - Follower gain at most 1.03, so a full-scale input stays inside the ladder (at most 1.03)
     - 0.99083 V/V
     - 0.98001 V/V
     - 0.99471 V/V
     - 0.99763 V/V
     - 0.98534 V/V
     - 0.99203 V/V
     - 0.9921 V/V
   * - Loop gain of the cross-coupled extra devices, so the halves never latch (at most 0.1)
     - 0.081364
     - 0.089453
     - 0.083099
     - 0.074236
     - 0.08935
     - 0.076574
     - 0.091514
   * - Smallest Vsd - Vdsat of the follower current source over a full-scale cycle (at least 50)
     - 391.99 mV
     - 570.94 mV
     - 619.83 mV
     - 249.29 mV
     - 743.16 mV
     - 373.14 mV
     - 633.82 mV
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
     - 1.5092 mV
     - 1.0526 mV
     - 1.8941 mV
     - 6.6446 mV
     - 2.7213 mV
     - 3.9802 mV
     - 8.5828 mV
   * - Largest trip point error with no mismatch at fs, 1.8 V, 27 C (at most 12.5)
     - 1.5092 mV
     - 1.0526 mV
     - 1.8941 mV
     - 6.6446 mV
     - 2.7213 mV
     - 3.9802 mV
     - 8.5828 mV
   * - Hold from trk's fall to its rise, so trk rises 0.7 to 1.7 ns after the latch edge (at least 3.2, at most 4.2)
     - 3.6183 ns
     - 3.2788 ns
     - 3.2526 ns
     - 3.5095 ns
     - 3.4862 ns
     - 3.5432 ns
     - 3.3449 ns
   * - enc_clk rises within 0.5 ns of CLK's fall, so the encoder registers t[15:1] half a cycle after the latches fire (at least 0, at most 500)
     - 119.69 ps
     - 97.484 ps
     - 93.492 ps
     - 139.97 ps
     - 87.404 ps
     - 116.24 ps
     - 92.811 ps
   * - Larger of the two n-well to follower output differences at the operating point (at most 30)
     - 0.46045 mV
     - 0.68312 mV
     - 0.63897 mV
     - 0.43881 mV
     - 0.68657 mV
     - 0.39591 mV
     - 0.75584 mV
   * - Smallest Vsd - Vdsat of the extra devices over a full-scale cycle (at least 50)
     - 256.19 mV
     - 431.89 mV
     - 474.83 mV
     - 115.09 mV
     - 605.41 mV
     - 241.73 mV
     - 491.17 mV
   * - DNL from the model fed with the 15 trip points of the comparator array with no mismatch, so a wiring slip shows at every corner (at most 0.25)
     - 0.00018508 LSB
     - 0.013322 LSB
     - 0.00047974 LSB
     - 0.0013091 LSB
     - 0.024765 LSB
     - 0.00064446 LSB
     - 0.063725 LSB
   * - INL from the model fed with the 15 trip points of the comparator array with no mismatch (at most 0.25)
     - 0.00023386 LSB
     - 0.017691 LSB
     - 0.00055442 LSB
     - 0.0017664 LSB
     - 0.033042 LSB
     - 0.00096236 LSB
     - 0.085607 LSB
   * - Smallest preamplifier gain at thresholds 1, 8 and 15 (at least 1.8)
     - 2.052 V/V
     - 1.8173 V/V
     - 2.0509 V/V
     - 1.8653 V/V
     - 2.0322 V/V
     - 2.0415 V/V
     - 1.986 V/V
   * - prst_b rises after trk's fall, so the preamp outputs leave balance only once the sample is taken, and within 0.2 ns of it (at least 0, at most 200)
     - 155.23 ps
     - 141.19 ps
     - 132.12 ps
     - 183.18 ps
     - 112.46 ps
     - 134.72 ps
     - 139.66 ps
   * - Held amplitude at 809.375 MHz over the 50 ohm source's tone, so a full-scale input reaches the end codes (at least 0.95)
     - 0.97054 V/V
     - 1.0169 V/V
     - 1.026 V/V
     - 1.0032 V/V
     - 0.98657 V/V
     - 0.98412 V/V
     - 1.0111 V/V
   * - Held amplitude at 809.375 MHz over the 50 ohm source's tone, so a full-scale input stays inside the ladder (at most 1.03)
     - 0.97054 V/V
     - 1.0169 V/V
     - 1.026 V/V
     - 1.0032 V/V
     - 0.98657 V/V
     - 0.98412 V/V
     - 1.0111 V/V
   * - Largest preamplifier gain at thresholds 1, 8 and 15 (at most 2.2)
     - 2.0558 V/V
     - 1.8468 V/V
     - 2.0556 V/V
     - 1.8703 V/V
     - 2.1103 V/V
     - 2.0444 V/V
     - 2.1757 V/V
