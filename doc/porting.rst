Porting notes
=============

squall-sampler ports the converter of "A sub-sampling 4-bit 1.056-GS/s flash ADC with a novel track and hold amplifier for an IR-UWB receiver" (Journal of Semiconductors 32(7), 2011, a 0.13 um design) to SKY130 at a fifth of its sample rate. The track-and-hold keeps the published self-biased follower. The blocks behind it are plainer. Each change and its reason is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Published design
     - squall-sampler
     - Reason
   * - 1.056 GS/s, input near 4.2 GHz, m = 4
     - 200 MS/s, input 809.375 MHz, m = 4
     - The receiver's band is at 811 MHz. The sub-sampling ratio is kept, so the noise-aliasing and jitter arguments of the published design (section 2) carry over.
   * - 0.13 um CMOS, 1.2 V
     - SKY130 1.8 V devices, 1.71 to 1.89 V
     - The kit on this project's machines. The follower and preamp pairs use the low-threshold devices (pfet_01v8_lvt, nfet_01v8_lvt) because the regular ones leave the current sources no headroom at the slow corner.
   * - Follower well biased by small replica followers (section 3.1)
     - Kept. Each main follower and each replica sits in its own n-well.
     - The replica drives the well's nonlinear capacitance, so the main follower sees neither it nor the body effect.
   * - Extra device whose gate is coupled from the other half through a MOS capacitor Cc (Fig. 4(b), equation (6))
     - Kept, with a cap_mim_m3_1 for Cc and a res_high_po resistor to bias the gate
     - The MIM capacitor is linear over the output swing and has no threshold to cross at the slow corner. The resistor sets the gate's time constant, which must pass the 9.375 MHz alias and still settle at power-up.
   * - Current source of the follower
     - Mirrored from IBIAS and saturated, separate from the extra device
     - A current source that also supplies the extra term runs in triode and overdrives the ladder (design review, finding 1).
   * - Nine preamplifiers with interpolation and resistive averaging (section 3.2)
     - 17 preamplifiers, two of them dummies, no interpolation or averaging
     - Averaging is not needed at 4 bits with the device areas used. Offset is met by area alone, which keeps every threshold's error local and easy to verify.
   * - Preamplifier gain of about 2
     - Source-degenerated pairs with split tails, 15.3 kohm loads with PMOS bleeders, and a PMOS switch that shorts the outputs while the track-and-hold tracks, gain 1.8 to 2.2 over the corners
     - The follower's output common mode moves from 0.75 V (fast) to 1.11 V (slow) against a fixed ladder, so each pair is steered at its threshold away from typical. Undegenerated pairs whose tails left saturation at the low taps moved the outer thresholds by up to 2.3 LSB, and degeneration holds them within 10 mV at the sign-off corners and fs. Loads large enough for gain 2 made the preamps remember the tracking swing at the latch edge until the outputs were shorted in track. The bleeders keep the latch inputs near 1 V at slow.
   * - Latch with dynamic offset cancellation (section 3.3)
     - StrongARM comparator and NAND SR latch, no cancellation
     - The offset budget of 8 mV sigma is met by the preamp gain and device area.
   * - MOS hold switch with a half-size dummy
     - Kept, an nfet_01v8 of 40 um with a half-size dummy driven by trk_b, and a 300 fF cap_mim_m3_1 hold capacitor
     - The switch's on-resistance changes from 22 to 51 ohm over the swing at slow, and that change sets the HD3 that the hold nodes carry at the sample. The capacitor is twice the first estimate because the follower's gate charge is comparable to it.
   * - No neutralization of the follower input
     - A 36 fF capacitor from each hold node to the opposite follower output
     - The follower's bandwidth is below the 809 MHz input, so it lags at the sample, and as it recovers in hold its gate charge moves onto the floating hold node and raises the held amplitude. The opposite output takes part of that charge back, which sets the held gain at 809 MHz to 0.97 to 1.03 over the corners.
   * - Reference ladder
     - 16 res_high_po segments from 0.73 V to 1.13 V, driven through 10 ohm
     - The ladder is centred near the follower's output common mode at typical (0.92 V), which the lvt follower sets with a Vsg of 0.49 V above the 0.43 V input common mode. The input common mode and the ladder sit 30 mV above their first values, so that the preamp tails at fs stay near saturation.
   * - Encoder from thermometer through Gray to binary
     - Kept, with 3-input majority bubble correction and two registers, in SystemVerilog
     - The encoder goes through the standard-cell flow and runs in ngspice through d_cosim.
