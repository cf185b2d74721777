* StrongARM latch with SR hold
.subckt latch inp inn clk q vdd vss

* clocked tail
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.19 ns differential decision at the slow corner

* input pair
Xinp xn inp tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 nf=2 ad=1.305 as=2.61 pd=10.16 ps=20.32 $ 2.7 um2, so the latch adds about 2 mV behind a preamp gain of 2
Xinn xp inn tail vss sky130_fd_pr__nfet_01v8 w=9 l=0.3 nf=2 ad=1.305 as=2.61 pd=10.16 ps=20.32 $ as Xinp

* regenerative pair
Xcnn dn dp xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.2 um2 for its share of offset behind a preamp gain of 2
Xcnp dp dn xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xcnn
Xcpn dn dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for speed; larger, it gave more offset, not less
Xcpp dp dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xcpn

* precharge
Xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ resets within 0.3 ns, small load
Xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as Xrdn
Xrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the inner nodes, no memory between cycles
Xrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as Xrxn

* output buffers
* Keep the SR latch behind two inverters a side: loaded by the NAND gates directly, the StrongARM
* favoured the held state and showed several mV of hysteresis at the fast corner.
Xsn1 sb dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on dn
Xsp1 sb dn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ threshold raised to switch early on the falling dn
Xsn2 sn sb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one NAND input
Xsp2 sn sb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ balanced with Xsn2
Xrn1 rb dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as Xsn1
Xrp1 rb dp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xsp1
Xrn2 rn rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xsn2
Xrp2 rn rb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as Xsp2

* SR latch, q set by the falling sn
Xqp1 q sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small NAND, light load
Xqp2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xqp1
Xqn1 q qb qs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xqp1
Xqn2 qs sn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xqp1
Xbp1 qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xqp1
Xbp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xqp1
Xbn1 qb q bs vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xqp1
Xbn2 bs rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as Xqp1

* estimated wire
cwire_dn dn vss 1f
cwire_dp dp vss 1f
cwire_q q vss 2f
.ends latch
