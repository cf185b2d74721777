Design review
=============

The plan of squall-sampler was reviewed before design work began, by reviewers who had no part in it and had only the specification and the plan. Each finding below was shown on a concrete case. A second reading of the plan added cases 11 to 13. The revisions made during the first transistor-level cut (ladder moved to 0.70 to 1.10 V, 300 fF hold capacitors, neutralization capacitors, the coupling and bias of the extra device, the inverted encoder clock, larger preamp pairs) were reviewed in the same way, which added cases 14 and 15. A review of the first whole converter, and its runs at the crossed corners of the supply, temperature and passive ranges, added cases 16 to 27. The table gives each failing case, its severity, the fix that went into the design and the run or test that covers it. "Open" means that the covering run is not built yet, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Mcs used as both the follower's current source and the gain-restoring device runs in triode from the opposite hold node (gain 1.09 to 1.2, so a full-scale input overdrives the ladder), or latches the two halves when driven from the opposite output.
     - blocker
     - Mcs is mirrored from IBIAS and stays saturated. A separate small device Mx adds gm_x from the opposite half through Cc, with its gate biased apart through a high-resistance poly resistor. The measured loop gain of the cross-coupling is 0.078 to 0.095 at the sign-off corners.
     - ``follower`` bench at every corner (gain, loop_gain, saturation margins); project row gain at most 1.03; planted fault ``extra_device_own_half``. Run.
   * - 2
     - A regular-threshold PMOS follower needs about 1.1 V of Vsg at the slow corner and clips its current source at the top of the swing. The regular NMOS preamp pair leaves its tail 0.1 V.
     - blocker
     - Followers use pfet_01v8_lvt and preamp pairs nfet_01v8_lvt. VCM_IN is 0.40 V. The ladder was first planned at 0.90 to 1.30 V and runs from 0.70 to 1.10 V as built, centred on the follower's output at typical.
     - ``tha`` bench (mcs_margin_min_mv beside sfdr_db) at every corner; ``converter`` at slow. Run.
   * - 3
     - With the latch clocked 1.2 ns after the sample, about 1.2 LSB of settling error is left.
     - major
     - The latches fire on CLK's rising edge, 2.5 ns after the sample. trk rises about 1.2 ns later, from a delayed copy of CLK.
     - ``converter`` prints settling_error_mv at lat's rising edge and decision_margin_ns; ``clkgen`` prints the hold time, with a project row of 3.2 to 4.2 ns. Run.
   * - 4
     - A 10 ps tracking time constant needs a switch whose channel charge gives about 130 mV of pedestal.
     - major
     - Ron x Cs is budgeted at 28 ps for 40 dB SFDR at the slow corner, with a 40 um switch and a half-size dummy, which give about 17 ps at the top of the swing at the slow corner.
     - ``tha`` bench prints sfdr_db and pedestal_mv at every corner. ``make sweep-trk`` sweeps the trk fall time and the dummy width at slow into ``doc/sweep_trk.rst``.
   * - 5
     - The offset budget left out the second pair and load of each threshold.
     - major
     - Each pair has 3.6 um2 or more of gate, the loads are 1.4 um wide and the latch offset is divided by the preamp gain.
     - ``statics`` bench, 20 samples. The 200-sample yield run is open.
   * - 6
     - The planted ladder fault (one doubled segment) moves DNL by only 0.4 LSB, inside the limit.
     - major
     - The fault wires pair B of preamp 12 to tap 12, which moves threshold 12 to zero.
     - Open: the fault comes with the model that turns offsets into DNL.
   * - 7
     - The start-up figure was undefined: timed from a 1 us ramp it always reads long, and pedestal steps keep a tight band from being entered.
     - major
     - A 100 ns ramp from zero with no operating point, read once a cycle in hold, against a reference run (case 12).
     - ``startup`` bench at slow; unit tests of the settling code. Run. The planted fault ``replica_followers_removed`` fails the well bias row (case 24).
   * - 8
     - Replica followers at the ladder ends would unbalance the ladder and shrink the LSB to 40 mV.
     - major, fallback only
     - The ladder stays on fixed pins. The corner shift of the follower output lowers only the preamp gain.
     - ``ladder`` bench at every corner (LSB and preamp gain at k = 1, 8 and 15). Run.
   * - 9
     - The encoder latency was given as two cycles with one register.
     - minor
     - Input and output registers, two cycles. D is read mid-cycle.
     - ``converter`` measures the latency (case 19). The encoder's own bench is open.
   * - 10
     - The jitter budget of 12 ps gives 22.0 dB, not 21 dB.
     - minor
     - 14.4 ps is the bound for 21 dB with ideal quantization.
     - Open: the model's unit test.
   * - 11
     - enc_clk was CLK buffered, so an ordinary rising-edge encoder captures t[15:1] just as the latches fire. In ngspice the result is half a cycle late but right, and on chip the clock tree mixes old and new bits.
     - major
     - enc_clk is CLK inverted, and the encoder registers t[15:1] on its rising edge, 2.5 ns after the latches fire, while their SR latches hold.
     - ``clkgen`` prints enc_delay_ps, with a project row of at most 0.5 ns from CLK's fall; ``converter`` reads correct codes. Constraining t[15:1] in the flow is open with the encoder flow.
   * - 12
     - Start-up measured against the run's own final value passes a circuit that starts in a wrong state, or one whose bias settles with a 10 us time constant.
     - major
     - The start-up run is compared once a cycle with a reference run started at the operating point, with the same clock and input, and fails if the end values differ. Since case 24 the reference is a 50 ns steady state and the start-up run lasts 800 ns, of which the last 300 ns must lie inside the band.
     - ``startup`` bench and its post script; unit tests with a stuck waveform and a slow tail. Run.
   * - 13
     - At the slow corner the follower common mode sits about 0.15 V above the ladder, each pair steers most of its tail at the threshold, and a 3.3 % tail mismatch adds about 6 mV of offset, for a total near 8 mV.
     - major
     - The tails are sized for mismatch and counted in the offset budget. ``statics`` drives the preamp inputs at the follower's common mode of the corner.
     - ``statics`` at typical (locked row) and at slow and fast (project row), 20 samples each, with the preamp inputs at the follower's common mode of the corner. Run.
   * - 14
     - With the ladder at 0.70 to 1.10 V, the preamp pair on a low tap has its common source near 0.09 V, so its tail is in triode while the pair on the high tap carries its full current. The follower's common mode sits 0.18 V above the ladder at slow and 0.18 V below at fast, so each pair is steered at its threshold, and unequal pairs move the outer thresholds by up to 2.3 LSB (thresholds 1 and 15 at about 460 mV at fast). The converter at fast gave codes 1 to 13 and 22.1 dB.
     - blocker
     - Each pair is source-degenerated by a res_high_po resistor between split tails, so its transconductance hardly depends on the tail current. Wide lvt inputs keep the sources up, and the tails take their gate from a local bias so that they stay saturated at the low taps. The tails and loads are kept small, so the pairs forget the tracking swing before the latch edge. The preamp gain is 1.4 to 1.6 instead of 2.
     - ``ladder`` bench prints threshold_error_mv (trip points with no mismatch) at every corner, with a project row of 12.5 mV; ``converter`` at every corner. Run.
   * - 15
     - With the extra device's gate AC-coupled (corner near 1.5 MHz), a DC sweep of the held level reads the gain without the boost, 0.90 to 0.93, below the limit. A model parameter taken from .op or a DC sweep would be wrong in the same way.
     - minor
     - The follower bench takes every gain from .ac at 10 MHz, at the operating point and at both ends of the held range. The model must take the follower's gain and distortion from held samples of a transient.
     - ``follower`` bench. The model's part is open.
