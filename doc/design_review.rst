Design review
=============

The plan of squall-sampler was reviewed before design work began, by reviewers who had no part in it and had only the specification and the plan. Each finding below was shown on a concrete case. A second reading of the plan added cases 11 to 13. The revisions made during the first transistor-level cut (ladder moved to 0.70 to 1.10 V, 300 fF hold capacitors, neutralization capacitors, the coupling and bias of the extra device, the inverted encoder clock, larger preamp pairs) were reviewed in the same way, which added cases 14 and 15. A review of the first whole converter, and its runs at the crossed corners of the supply, temperature and passive ranges, added cases 16 to 26. A review of the drawn track-and-hold and of the measurement code's tests added cases 27 to 34, and a review of the comparator array's load, the encoder's sign-off and the tests added cases 35 to 46. The table gives each failing case, its severity, the fix that went into the design and the run or test that covers it. "Open" means that the covering run is not built yet, and the item stands in ``signoff/pending``.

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
     - Followers use pfet_01v8_lvt and preamp pairs nfet_01v8_lvt. VCM_IN was planned at 0.40 V and is 0.43 V as built (case 23). The ladder was first planned at 0.90 to 1.30 V and runs from 0.73 to 1.13 V as built, centred near the follower's output at typical.
     - ``tha`` bench (mcs_margin_min_mv beside sfdr_db) at every corner; ``converter`` at slow. Run.
   * - 3
     - With the latch clocked 1.2 ns after the sample, about 1.2 LSB of settling error is left.
     - major
     - The latches fire on CLK's rising edge, 2.5 ns after the sample. trk rises about 1.2 ns later, from a delayed copy of CLK.
     - ``converter`` prints settling_error_mv at lat's rising edge and decision_margin_ns; ``clkgen`` prints the hold time, with a project row of 3.2 to 4.2 ns. Run.
   * - 4
     - A 10 ps tracking time constant needs a switch whose channel charge gives about 130 mV of pedestal.
     - major
     - The switch is 40 um with a half-size dummy, and Ron x Cs is about 17 ps at the top of the swing at slow. Ron x Cs does not set SFDR, although the plan budgeted it so: a switch with a third less Ron moved SFDR at slow by 0.2 dB. The follower's recovery in hold sets it (case 33).
     - ``tha`` bench prints sfdr_db and pedestal_mv at every corner. ``make sweep-trk`` sweeps the trk fall time and the dummy width at slow into ``doc/sweep_trk.rst``.
   * - 5
     - The offset budget left out the second pair and load of each threshold.
     - major
     - Each pair has 3.6 um2 or more of gate, the loads are 1.4 um wide and the latch offset is divided by the preamp gain.
     - ``statics`` bench, 20 samples, and ``make yield`` with 200 samples (``doc/yield.rst``). Run.
   * - 6
     - The planted ladder fault (one doubled segment) moves DNL by only 0.4 LSB, inside the limit.
     - major
     - The fault wires pair B of preamp 12 to tap 12, which moves threshold 12 to zero.
     - Planted fault ``preamp12_tap12``, which fails the project row ``ladder_dnl`` (the model's DNL of the ladder bench's trip points, at most 0.25 LSB at every corner) with a DNL of 1 LSB. Run.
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
     - ``converter`` measures the latency (case 19). The encoder's Icarus bench checks D two enc_clk edges after each word against a reference model. Run.
   * - 10
     - The jitter budget of 12 ps gives 22.0 dB, not 21 dB.
     - minor
     - 14.4 ps is the bound for 21 dB with ideal quantization.
     - The model's unit test finds the bound with ideal quantization within 0.5 ps of 14.4 ps, and the ``model`` bench prints the bound with the converter's own errors. Run.
   * - 11
     - enc_clk was CLK buffered, so an ordinary rising-edge encoder captures t[15:1] just as the latches fire. In ngspice the result is half a cycle late but right, and on chip the clock tree mixes old and new bits.
     - major
     - enc_clk is CLK inverted, and the encoder registers t[15:1] on its rising edge, 2.5 ns after the latches fire, while their SR latches hold.
     - ``clkgen`` prints enc_delay_ps, with a project row of at most 0.5 ns from CLK's fall; ``converter`` reads correct codes. The encoder flow constrains t[15:1] as launched by enc_clk's falling edge with 0.15 to 1.25 ns of latch delay, and the converter's rows ``latch_delay_min`` and ``latch_delay_max`` hold the measured delays inside that window. Run.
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
     - Each pair is source-degenerated by a res_high_po resistor between split tails, so its transconductance hardly depends on the tail current. Wide lvt inputs keep the sources up, and the tails take their gate from a local bias so that they stay saturated at the low taps. The tails and loads are kept small, so the pairs forget the tracking swing before the latch edge. The preamp gain is 1.4 to 1.7 instead of 2 (case 17).
     - ``ladder`` bench prints threshold_error_mv (trip points with no mismatch) at every corner, with a project row of 12.5 mV; ``converter`` at every corner. Run.
   * - 15
     - With the extra device's gate AC-coupled (corner near 1.5 MHz), a DC sweep of the held level reads the gain without the boost, 0.90 to 0.93, below the limit. A model parameter taken from .op or a DC sweep would be wrong in the same way.
     - minor
     - The follower bench takes every gain from .ac at 10 MHz, at the operating point and at both ends of the held range. The model must take the follower's gain and distortion from held samples of a transient.
     - ``follower`` bench. The ``model`` bench fits the follower's polynomial to held samples of a transient. Run.
   * - 16
     - CI failed on a slower machine of the project's kind (2.0 GHz cores): one converter run took 9.3 minutes of CPU, the three converter runs passed their 15-minute time-out with every corner and mismatch sample running at once, and the whole of CI took 196 minutes of CPU.
     - blocker
     - The converter restores trtol 7, which ngspice lowers to 1 for XSPICE devices, and uses KLU. statics runs its trip-point search as cycles of one paused transient. The start-up bench uses a DC full-scale input, a short steady-state reference and an 800 ns run. Each bench's time-out is at least ten times its CPU time on this kind of machine.
     - ``.ci/run``, with the CPU time of each bench and of the whole run in the README. Run.
   * - 17
     - The specification names preamplifiers of gain 2, and the degenerated preamps give 1.42 to 1.57 at the sign-off corners (1.40 at ss_rc_low). A lower gain leaves more of the latch offset at the input.
     - major
     - Open, after three attempts noted in the design failures: larger loads with PMOS bleeders, narrower inputs, and more tail current. Larger loads reach 1.85 to 2.17, but the preamps then remember the tracking swing at the latch edge (code error 13.2 mV at typical, SNDR 23.6 dB against 25.0 dB). Narrower inputs or more current move the fs thresholds past their row and leave 1.75 to 1.80 at fast. The gain stays 1.42 to 1.68. The converter now prints the code error, the largest distance of a held sample from a threshold that its code puts it on the wrong side of, with a project row of 1/4 LSB.
     - ``ladder`` at every corner (rows preamp_gain_low and preamp_gain_high), ``converter`` at every corner (row code_error). preamp_gain_low stands in ``signoff/pending`` with its best figure, 1.42 at fast.
   * - 18
     - statics and the ladder bench drove the preamps at a follower common mode copied by hand for each corner name (0.89, 1.08 and 0.72 V), so a new corner or a changed follower left them stale. At fs the follower sits near 0.76 V, and the ladder bench, assuming 0.89 V, passed a threshold row that fails.
     - major
     - Both drive the preamps from the real track-and-hold in track, with its input at the input common mode, in the same run: statics reads the level from an operating point before its search, and the ladder bench sweeps the track-and-hold itself.
     - ``statics`` and ``ladder`` at every corner and at the crossed corners (``make crossed``). Run.
   * - 19
     - latency_cycles was printed as a constant, and a coherent record shifted by one sample gives the same SNDR, so a one-cycle latency error passed. The signal bin was the constant 3, so any other coherent tone gave a meaningless SNDR.
     - major
     - The converter's post script finds the lag at which the output codes equal an ideal quantization of the held samples, and a project row holds it at exactly 2. SNDR is taken at the designed latency with no search. The bin comes from the tone that the deck prints, and a tone that is not coherent fails.
     - ``converter`` at every corner (row latency); unit tests of the lag, the bin and a non-coherent tone. Run.
   * - 20
     - decision_margin_ns was printed but held by no row, so a late comparator failed nothing. A decision that landed after the next sampling edge was counted in no cycle.
     - major
     - A project row holds the margin at 0.2 ns or more. Decisions count until the next latch edge.
     - ``converter`` at every corner (row decision_margin); unit tests with two decisions in one cycle, a late falling decision, a decision past the cycle's end and kicks of both signs in both orders. Run.
   * - 21
     - A garbled figure (``read_delay_ns = nan`` or ``2.3.1``) after a good one of the same name kept the good value, and swapped wrdata columns passed because the header was ignored.
     - major
     - A name printed even once without a finite number fails where it is needed. The converter, tha and startup decks write their vector names, and the readers compare them with the columns that they expect.
     - Unit tests of the readers, of the post scripts and of ``statics.main`` (reported channel, sign of the offset, a non-zero ngspice exit). Run.
   * - 22
     - The preamplifier outputs of the track-and-hold benches were unloaded, so the track-and-hold did not see the preamps' real input capacitance, Miller part included, nor the latches' kickback.
     - major
     - ``cells/tha_load.sp`` loads each preamp with its latch, clocked by lat as in the converter. SFDR fell by 0.2 to 0.3 dB and the pedestal at slow rose from 7.9 to 9.5 mV.
     - ``tha``, ``follower``, ``startup`` and ``clkgen`` benches. Run.
   * - 23
     - At fs (1.8 V, 27 C) the follower sits at 0.76 V, and at threshold 1 the tail of the pair on the low tap runs into triode, so thresholds 1 and 15 trip 18.5 mV from their places against a row of 12.5 mV.
     - major
     - The input common mode and the ladder are raised together by 30 mV, to 0.43 V and 0.73 to 1.13 V, which lifts the pairs' sources at fs. Thresholds at fs now move by 9.9 mV. A 60 mV shift gives 4.4 mV but costs 2.4 dB of track-and-hold SFDR at slow, and doubled tails give only 15.1 mV. fs stays a project corner with its own threshold row.
     - ``ladder`` at fs (row threshold_error_fs) and at every corner; ``tha`` at slow (42.1 dB); ``make crossed``. Run.
   * - 24
     - The start-up run was judged only against a reference run of the same netlist, which shares any wiring fault. With the replica followers removed the wells end at the supply (1.71 V at slow), outp moves by about 80 mV, and settle_ns still passed.
     - major
     - The follower bench prints the well bias error at the operating point (project row, at most 30 mV at every corner). The start-up bench prints the end state's well error and follower Vsg, held in absolute windows.
     - ``follower`` (row well_bias_error), ``startup`` (rows startup_well_error and startup_follower_vsg), planted fault ``replica_followers_removed``. Run.
   * - 25
     - The clock generator bench drove a 20/10 um switch and dummy, half of the real ones, and a 300 fF latch estimate. trk fell in 36.5 ps instead of 51.8 ps, and the dummy skew at slow read 3.2 ps instead of 28.6 ps.
     - minor
     - The bench drives the real track-and-hold and its comparator array.
     - ``clkgen`` at every corner. Run.
   * - 26
     - The extra device is the PMOS nearest triode (about 146 mV of Vsd - Vdsat at slow against 282 mV for the current source), and no bench printed it.
     - major
     - The tha bench prints its smallest Vsd - Vdsat over a full-scale cycle, and a project row holds it at 50 mV or more.
     - ``tha`` at every corner (row ext_headroom). Run.
   * - 27
     - The held output cancels each half's second harmonic (about -24.7 dBc alone at slow) only while the halves match, and no run drew mismatch for the track-and-hold. Every finger of the extracted cell is a device of its own with its own draw.
     - major
     - The short ``tha_mismatch`` bench holds 20 samples of an 810 MHz tone on the extracted cell, with one cycle of warm-up and no pedestal runs. Its folded tone (10 MHz) sits beside that of the tha bench (9.375 MHz), so its nominal SFDR at slow is within 0.2 dB of the tha bench's. A project row holds SFDR at 40 dB in each of 4 mismatch samples at slow, which is what the CI budget allows. ``make tha-mismatch`` runs 20 samples into ``doc/tha_mismatch.rst``.
     - ``tha_mismatch`` at slow (row tha_sfdr_mismatch, 4 samples); ``make tha-mismatch``; unit tests of the report. Run.
   * - 28
     - The tha bench printed its tone, period and record length as typed constants, and its pedestal runs restated the tone, so a changed source would have been analysed at the old bin.
     - minor
     - The deck reads the tone from its source and the period from the clock, derives the run's length from the record length, and changes only the amplitude of each source for the pedestal runs.
     - ``tha`` at every corner, with the same figures as before for the 809.375 MHz tone; ``tha_mismatch`` reads its own sources in the same way. Run.
   * - 29
     - The tha post script still passed its tests when it read outp alone instead of outp - outn, because the test halves carried no even harmonic.
     - minor
     - A test gives both halves an equal second harmonic 20 dB below the tone, which only the difference cancels, and expects the SFDR of the difference.
     - Unit test ``test_tha_post_reads_the_difference_of_the_halves``. Run.
   * - 30
     - The latency match still passed its tests when a tie between the two best lags was let through.
     - minor
     - A test gives codes that match equally at lags 1 and 3 and expects the match to refuse them.
     - Unit test ``test_match_latency_refuses_a_tie_between_two_lags``. Run.
   * - 31
     - The coherence tolerance of the signal bin (a thousandth of a cycle over the record) could be made ten times wider or narrower with no test failing.
     - minor
     - Tests put the tone 0.0008 cycles off coherence, which must pass, and 0.0012 cycles off, which must fail, on both sides.
     - Unit test ``test_signal_bin_holds_coherence_to_a_thousandth_of_a_cycle``. Run.
   * - 32
     - The README's wiring figure (329 fF) counted Magic's met4 over met3 capacitance inside every MIM unit, which the kit's MIM model already holds, and did not say that the extracted netlist gives one finger of each dummy switch the whole hold node's diffusion again.
     - minor
     - ``make wiring`` extracts the cell and takes the plates out with ``python3 -m squall.wiring``, which also gives the duplicated diffusion of each dummy as junction capacitance. The README states both parts and the corrected figure.
     - ``make wiring``; unit tests on a small extracted netlist in ``tests/cases``. Run.
   * - 33
     - SFDR at slow (42.35 dB) was set by HD3 of each half that the Ron x Cs budget does not describe. The passive corner moved it by 12 dB while none of the cell's own capacitors did, and the held output still moved 2.8 dB between 1.6 and 3.3 ns after the sample.
     - major
     - One lever at a time showed that only the clock generator's RC moves it, through the track time. The follower slews into the comparator array's 800 fF (0.31 V/ns rising against 1.02 V/ns at the input), and with 0.93 ns of track at slow its lag at the sample, whose gate charge moves onto Cs in hold, still depended on the sample before. The delay resistor is shorter, so the track lasts 1.19 ns at slow and the hold at least 3.24 ns at every corner. At fs and 85 C, where the track was long already, the neutralization capacitor is 1.8 times what matches the held amplitude, which takes back more of the lagging follower's gate charge for 10 % less held amplitude. The design failures give the runs.
     - ``python3 -m squall.levers`` (runs and commands in the design failures); ``tha`` at every corner, ``make crossed`` and the tha bench at 803.125 and 821.875 MHz at slow. Run.
   * - 34
     - The first drawing of the track-and-hold was not matched as a product. Each half's hold and coupling units sat on its own side of the axis, the switch gate fingers were contacted at one end (about 30 ps of delay along a 10 um finger, against a 53 ps trk fall, which capacitance-only extraction cannot show), and the followers, current sources and bias resistors had no dummies.
     - major
     - The hold and coupling capacitors are each one common-centroid array, interleaved and ringed by dummy units. The switches have six 6.7 um fingers and the dummies three, each contacted at both ends (about 4 ps). The followers and replicas have dummy poly at their ends, the current sources are interdigitated, the bias resistors have dummy stripes and every ring has metal all round.
     - ``tests/test_layout.py`` (centroids on the axis within 5 nm, both-ended gate contacts, device sizes against the schematic); DRC and LVS of ``signoff/tha.toml``. Run.
   * - 35
     - An NMOS switch cannot reset the preamp outputs at 1.71 V and -40 C. The outputs sit near vdd - 0.65 V, where nfet_01v8 of 10/0.15 um reads 24 Mohm and its lvt variant 332 kohm at ss, against the 25 kohm that settles 1.2 V to 25 mV in 1.2 ns.
     - major
     - A pfet_01v8_lvt switch with its n-well at vdd, driven by ``prst_b`` from its own NAND and inverters in the clock generator. prst_b rises after trk falls and within 0.2 ns of it.
     - ``clkgen`` prints release_ps, held by the project row ``preamp_reset_release`` at every corner and crossing; ``converter`` code_error_mv and ``statics`` offset at slow and fast. Run.
   * - 36
     - The preamplifier gain was 1.42 to 1.68 against the specification's 2. Larger loads left the preamps remembering the tracking swing at the latch edge.
     - major
     - The preamp outputs are shorted while the track-and-hold tracks, and the loads are 15.3 kohm with 20 uA PMOS bleeders, for a gain of 1.8 to 2.2.
     - ``ladder`` rows ``preamp_gain_low`` and ``preamp_gain_high`` at every corner, and at the crossings of ``make crossed``. Run.
   * - 37
     - A full-scale input never reached codes 0 and 15. The neutralization held the gain at 809 MHz to 0.83 at slow and 0.87 at typical, so the stated 0.8 Vpp full scale was not the converter's.
     - major
     - The neutralization capacitor is smaller, set against the comparator array's load with the preamp outputs reset.
     - ``tha`` prints held_gain, held by the rows ``held_gain_min`` and ``held_gain_max``; ``converter`` prints code_min and code_max, held by ``code_min`` and ``code_max``. Run.
   * - 38
     - The design failures said that most of the track-and-hold's HD3 arrives during the hold. A run at slow showed the hold nodes' HD3 worst 50 ps after the sample.
     - minor
     - Lever runs found the sampling switch's on-resistance, which changes with the input level, as the source of the HD3 at the sample. The comments, the datasheet and the design failures now say so.
     - ``python3 -m squall.levers`` (runs in the design failures); ``tests/test_levers.py``. Run.
   * - 39
     - An encoder whose first register leaves bits 15 and 14 out of reset passed both benches, because ``if (top_bit[k])`` reads an unknown as false.
     - major
     - The Gray step masks each code with its top bit, so an unknown reaches D. The bench drives level 15 into the reset in the middle of the run.
     - ``tests/test_encoder.py`` planted slips from ``tests/cases/``; ``encoder`` bench. Run.
   * - 40
     - The encoder bench checked only the 2800 words whose corrected form is a clean thermometer, so an encoder with no Gray step passed.
     - major
     - The bench checks all 32768 words against the model's encoding, written to the run folder by ``squall/encoder_bench.py``.
     - ``encoder`` bench; ``tests/test_encoder.py`` planted slip without the Gray step. Run.
   * - 41
     - RST_N reached every flop directly, and a false path hid recovery and removal, which failed by 0.03 and 0.04 ns.
     - major
     - A two-flop reset synchronizer, asserted at once and released on the clock. The false path is gone, and the printed slack covers recovery and removal.
     - ``encoder_flow`` setup and hold slack rows; ``tests/test_encoder.py``. Run.
   * - 42
     - Magic found 40 licon.8a errors in the routed encoder, all inside clkdlybuf4s15_1 port buffers, while the router counted none. The flow parser also read antenna violations as none and accepted a typical Liberty view.
     - major
     - The cell is kept out with DONT_USE_CELLS, Magic's DRC of the routed GDS is held at zero by the row ``encoder_drc``, antenna violations are counted with the routing violations, and the Liberty files must be those that the flow's configuration names.
     - ``encoder_flow``; ``tests/test_encoder.py``. Run.
   * - 43
     - Twelve of 24 one-line mutants of the measurement code survived the unit tests, ten of them real gaps: the folding of a tone in the upper half of a zone, the noise totals' tolerance, the first held sample, the number format between 10 and 100, a latch level at a third of vdd, the wiring pairs without the MIM plates, the yield report's channel, the jitter crossing of a curve that starts below 21 dB, and the two scripts' entry points.
     - minor
     - A short test with a known answer closes each gap. No measurement code had to change.
     - ``tests/test_model.py``, ``test_blocks.py``, ``test_rows.py``, ``test_statics.py``, ``test_wiring.py``, ``test_yield.py``, ``test_curves.py`` and ``test_encoder.py``; each test was run against its mutant on a copy. Run.
   * - 44
     - ``signoff sim signoff/squall.toml converter --corner slow`` exited 1, because a true code error of 0.28 mV read as unmeasured against the 12.5 mV row.
     - minor
     - The converter bench lists code_error_mv in ``as_printed``.
     - ``signoff sim`` of the converter at each corner. Run.
   * - 45
     - The constraints' comment and the documents gave different latch delays from different runs.
     - minor
     - The constraints give only the input window that the converter's rows hold, and the documents give the delays of one named run.
     - ``converter`` rows ``latch_delay_min`` and ``latch_delay_max``. Run.
   * - 46
     - The README read as a run report of 202 lines.
     - minor
     - The README is a user guide. The drawn cell, the run comparisons and the run times moved into ``doc/layout.rst`` and ``doc/runs.rst``.
     - Reading of the documents. Done.
