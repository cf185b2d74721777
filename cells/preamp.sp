* Flash preamplifier
.subckt preamp inp inn refa refb outp outn vbn vdd vss

* pair A, inp against refa
* 7.2 um2 a device for about 2.9 mV sigma a pair with the lvt mismatch; 20 uA a side at Vov near 0.2 V
Xina outn inp taila vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xrefa outp refa taila vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* pair B, inn against refb
Xinb outp inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
Xrefb outn refb tailb vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18

* tails
* 40 uA each from the W=4 L=1 bias diode; 24 um2 so that tail mismatch stays small where the pairs sit unbalanced
Xtaila taila vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xtailb tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loads
* about 13 kohm for a gain of 2.2 at balance, so that the fast corner keeps 1.5; 1.41 um wide for matching
Xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=57
Xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=57

* estimated wire
cwire_outp outp vss 3f
cwire_outn outn vss 3f
.ends preamp
