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
     - 45.382 dB
     - 47.688 dB
     - 51.617 dB
     - 55.903 dB
     - 53.455 dB
     - 53.923 dB
     - 48.501 dB
   * - Track-and-hold SFDR, stretch (at least 48)
     - **45.382 dB, missed on the schematic (stretch)**
     - **47.688 dB, missed on the schematic (stretch)**
     - 51.617 dB
     - 55.903 dB
     - 53.455 dB
     - 53.923 dB
     - 48.501 dB
   * - Self-biased follower small-signal gain (at least 0.95)
     - 0.99049 V/V
     - 0.97972 V/V
     - 0.99453 V/V
     - 0.99753 V/V
     - 0.98491 V/V
     - 0.99181 V/V
     - 0.99179 V/V
   * - Follower gain at least 0.97, the design's own floor above the specification's 0.95 (at least 0.97)
     - 0.99049 V/V
     - 0.97972 V/V
     - 0.99453 V/V
     - 0.99753 V/V
     - 0.98491 V/V
     - 0.99181 V/V
     - 0.99179 V/V
   * - Follower gain at most 1.03, so a full-scale input stays inside the ladder (at most 1.03)
     - 0.99049 V/V
     - 0.97972 V/V
     - 0.99453 V/V
     - 0.99753 V/V
     - 0.98491 V/V
     - 0.99181 V/V
     - 0.99179 V/V
   * - Loop gain of the cross-coupled extra devices, so the halves never latch (at most 0.1)
     - 0.081298
     - 0.088992
     - 0.082633
     - 0.073859
     - 0.089215
     - 0.076338
     - 0.091194
   * - Smallest Vsd - Vdsat of the follower current source over a full-scale cycle (at least 50)
     - 408.41 mV
     - 586.87 mV
     - 635.62 mV
     - 263.21 mV
     - 765.31 mV
     - 394.14 mV
     - 650.98 mV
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
     - 1.497 mV
     - 0.76624 mV
     - 1.8955 mV
     - 6.5955 mV
     - 4.0006 mV
     - 3.8931 mV
     - 10.034 mV
   * - Largest trip point error with no mismatch at fs, 1.8 V, 27 C (at most 12.5)
     - 1.497 mV
     - 0.76624 mV
     - 1.8955 mV
     - 6.5955 mV
     - 4.0006 mV
     - 3.8931 mV
     - 10.034 mV
   * - Hold from trk's fall to its rise, so trk rises 0.7 to 1.7 ns after the latch edge (at least 3.2, at most 4.2)
     - 3.6103 ns
     - 3.2721 ns
     - 3.2467 ns
     - 3.5007 ns
     - 3.4805 ns
     - 3.536 ns
     - 3.3386 ns
   * - enc_clk rises within 0.5 ns of CLK's fall, so the encoder registers t[15:1] half a cycle after the latches fire (at least 0, at most 500)
     - 119.61 ps
     - 97.445 ps
     - 93.448 ps
     - 139.87 ps
     - 87.373 ps
     - 116.17 ps
     - 92.758 ps
   * - Larger of the two n-well to follower output differences at the operating point (at most 30)
     - 0.46045 mV
     - 0.68312 mV
     - 0.63897 mV
     - 0.43881 mV
     - 0.68657 mV
     - 0.39591 mV
     - 0.75584 mV
   * - Smallest Vsd - Vdsat of the extra devices over a full-scale cycle (at least 50)
     - 298.35 mV
     - 474.5 mV
     - 520.27 mV
     - 157.21 mV
     - 650.15 mV
     - 280.63 mV
     - 533.13 mV
   * - DNL from the model fed with the 15 trip points of the comparator array with no mismatch, so a wiring slip shows at every corner (at most 0.25)
     - 0.00017216 LSB
     - 0.016212 LSB
     - 0.00040936 LSB
     - 0.0013686 LSB
     - 0.030482 LSB
     - 0.00068475 LSB
     - 0.071213 LSB
   * - INL from the model fed with the 15 trip points of the comparator array with no mismatch (at most 0.25)
     - 0.00017216 LSB
     - 0.021508 LSB
     - 0.00050416 LSB
     - 0.0019045 LSB
     - 0.040673 LSB
     - 0.0010632 LSB
     - 0.096491 LSB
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
