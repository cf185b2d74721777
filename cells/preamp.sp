* Flash preamplifier
.subckt preamp inp inn refa refb outp outn vbn vdd vss

* pair A, inp against refa
* The pairs are degenerated, so that their transconductance is set by Rs and hardly by the tail
* current. Away from the typical corner both pairs sit off balance by the follower's common-mode
* shift, and pairs whose gain followed their tails would then move the outer thresholds.
Xina outn inp sina vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ W/L 133 for a low Vgs, so sina stays above 0.15 V with inp at 0.545 V at fast; 12 um2 for 1.6 mV
Xrefa outp refa srefa vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as Xina
Xrsa sina srefa vss sky130_fd_pr__res_high_po w=1.41 l=60 $ about 14 kohm, keeps the pair linear over the 0.18 V corner shift
Xtina sina vt vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 20 uA near weak inversion, saturated at 0.12 V; long for output resistance and matching
Xtrefa srefa vt vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ as Xtina

* pair B, inn against refb
Xinb outp inn sinb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as Xina
Xrefb outn refb srefb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.3 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as Xina
Xrsb sinb srefb vss sky130_fd_pr__res_high_po w=1.41 l=60 $ as Xrsa
Xtinb sinb vt vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ as Xtina
Xtrefb srefb vt vss vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ as Xtina

* tail bias
* The tails take their gate from a local low-density diode instead of vbn: mirrored from vbn
* directly they need 0.2 V or more, and the low-tap sources sit near 0.15 V at the fast corner.
Xbn pb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, half of the W=4 bias diode
Xbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide enough to leave Xbn 0.5 V at slow
Xbp2 vt pb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 5 uA into the diode
Xbd vt vt vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ quarter of a tail, same density

* loads
Xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=70 $ about 17 kohm, gain 1.4 at fast; more drop leaves the latch too little input at slow
Xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=70 $ as Xloadp

* estimated wire
cwire_outp outp vss 3f
cwire_outn outn vss 3f
.ends preamp
