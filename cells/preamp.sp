* Flash preamplifier
.subckt preamp inp inn refa refb outp outn vbn vdd vss

* pair A, inp against refa
Xina outn inp taila vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ 7.2 um2 for 2.9 mV a pair, Vov near 0.2 V at 20 uA
Xrefa outp refa taila vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as Xina

* pair B, inn against refb
Xinb outp inn tailb vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as Xina
Xrefb outn refb tailb vss sky130_fd_pr__nfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ as Xina

* tails
* Separate tails must match closely: away from the typical corner both pairs sit unbalanced by the
* follower's common-mode shift, and any difference between the tails then shows as offset.
Xtaila taila vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 40 uA from the W=4 L=1 bias diode, 24 um2 for matching
Xtailb tailb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as Xtaila

* loads
Xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=57 $ about 13.5 kohm, gain 2.2 at balance so the fast corner keeps 1.5
Xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=57 $ as Xloadp

* estimated wire
cwire_outp outp vss 3f
cwire_outn outn vss 3f
.ends preamp
