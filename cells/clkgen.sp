* Sample clock generator

.subckt clkgen clk trk trk_b lat enc_clk prst_b vdd vss

* delayed clock
* The RC sets most of the 0.9 ns so that the delay follows the poly and MIM corners rather than the gate corners.
* Track time sets the track-and-hold's HD3: the follower slews in track, and at slow its lag at the sample still
* depends on the sample before. Keep the delay short, against the 3.2 ns hold that the latches need at ff.
xdelay_inv1_n delay_drive clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the RC only
xdelay_inv1_p delay_drive clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ balanced edges into the RC
xdelay_res delay_drive delay_rc vss sky130_fd_pr__res_high_po w=0.35 l=7.5 $ about 7.9 kohm with its head, so trk rises 0.74 ns after lat at ff and -40 C and the follower gets 1.2 ns of track at slow
xdelay_cap delay_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
xdelay_inv2_n clk_slow delay_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, limits crowbar current on the slow ramp
xdelay_inv2_p clk_slow delay_rc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ trip point near vdd/2
xdelay_inv3_n clk_delayed_b clk_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ sharpens the edge
xdelay_inv3_p clk_delayed_b clk_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sharpens the edge
xdelay_inv4_n clk_delayed clk_delayed_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.58 pd=3.58 $ drives the two NAND inputs
xdelay_inv4_p clk_delayed clk_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives the two NAND inputs

* track gate and driver
* Only this NAND and one inverter lie between the CLK falling edge and the sampling edge of trk.
xtrk_nand_pa trk_nand clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ fast rise sets the sampling edge
xtrk_nand_pb trk_nand clk_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ track start is not critical
xtrk_nand_na trk_nand clk trk_nand_mid vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair, track start only
xtrk_nand_nb trk_nand_mid clk_delayed vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ series pair, track start only
xtrk_drv_n trk trk_nand vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ fast trk fall into two 40 um switch gates and their wire, 100 fF in track
xtrk_drv_p trk trk_nand vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ track start within 100 ps

* dummy gate
* A separate NAND drives trk_b so that its rise comes one stage after CLK, close to the fall of trk two stages after it.
xtrkb_nand_pa trk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.02 ad=1.02 ps=7.58 pd=7.58 $ sized so trk_b rises as trk falls
xtrkb_nand_pb trk_b clk_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ matches the CLK device
xtrkb_nand_na trk_b clk trkb_nand_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series pair turns the dummies off
xtrkb_nand_nb trkb_nand_mid clk_delayed vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ series pair turns the dummies off

* preamp reset
* prst_b repeats the track gate through its own NAND, so that trk's sampling edge keeps its load.
* Three more stages put the release about 0.15 ns after trk's fall, which is as late as its 0.2 ns window
* allows at every corner: the follower still lags the held level just after the sample, and a preamp
* released later integrates less of that approach before the latch edge.
xprst_nand_pa prst_nand clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ release edge, about trk's delay
xprst_nand_pb prst_nand clk_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reset start is not critical
xprst_nand_na prst_nand clk prst_nand_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, reset start only
xprst_nand_nb prst_nand_mid clk_delayed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ series pair, reset start only
xprst_inv1_n prst_d1 prst_nand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, part of the release delay
xprst_inv1_p prst_d1 prst_nand vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, part of the release delay
xprst_inv2_n prst_d2 prst_d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, part of the release delay
xprst_inv2_p prst_d2 prst_d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum, part of the release delay
xprst_inv3_n prst prst_d2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fan-out about 3
xprst_inv3_p prst prst_d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fan-out about 3
xprst_drv_n prst_b prst vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reset start is not critical
xprst_drv_p prst_b prst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ release of 17 switch gates and their wire, about 100 fF

* latch clock
xlat_inv1_n lat_b clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ fan-out about 3.5
xlat_inv1_p lat_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ fan-out about 3.5
xlat_inv2_n lat lat_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 15 latch clocks, about 350 fF
xlat_inv2_p lat lat_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ fast lat rise fires the latches

* encoder clock
xenc_inv_n enc_clk clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ bridge input and wire, about 30 fF
xenc_inv_p enc_clk clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bridge input and wire, about 30 fF

* estimated wire
cwire_trk trk vss 20f
cwire_trk_b trk_b vss 15f
cwire_lat lat vss 50f
cwire_enc_clk enc_clk vss 20f
cwire_prst_b prst_b vss 30f

.ends clkgen
