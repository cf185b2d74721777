* Flash preamplifier
.subckt preamp inp inn refa refb outp outn vbn vdd vss

* pair A, inp against refa
* The pairs are degenerated, so that their transconductance is set by Rs and hardly by the tail
* current. Away from the typical corner both pairs sit off balance by the follower's common-mode
* shift, and pairs whose gain followed their tails would then move the outer thresholds.
* Every device on outp, outn and the source nodes is kept small: the follower swings the pairs
* hard while it tracks, and each of these nodes must forget that within the 2.5 ns to the latch edge.
Xina outn inp sina vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=31.16 $ 12 um2 for 1.6 mV; W 30 keeps little overlap on the output, W/L 75 a low Vgs at fast; shared drain
Xrefa outp refa srefa vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=31.16 $ as Xina
Xrsa sina srefa vss sky130_fd_pr__res_high_po w=1.41 l=40 $ about 9.3 kohm, with 30 uA still linear over the 0.18 V corner shift
Xtina sina vt vss vss sky130_fd_pr__nfet_01v8 w=90 l=1.1 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ 30 uA, saturated at the low taps at fast; 99 um2 for tail matching, drain small enough that the source node settles
Xtrefa srefa vt vss vss sky130_fd_pr__nfet_01v8 w=90 l=1.1 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ as Xtina

* pair B, inn against refb
Xinb outp inn sinb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=31.16 $ as Xina
Xrefb outn refb srefb vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.4 nf=2 ad=4.35 as=8.7 pd=30.58 ps=31.16 $ as Xina
Xrsb sinb srefb vss sky130_fd_pr__res_high_po w=1.41 l=40 $ as Xrsa
Xtinb sinb vt vss vss sky130_fd_pr__nfet_01v8 w=90 l=1.1 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ as Xtina
Xtrefb srefb vt vss vss sky130_fd_pr__nfet_01v8 w=90 l=1.1 nf=1 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ as Xtina

* tail bias
* The tails take their gate from a local diode instead of vbn: mirrored from vbn
* directly they need 0.2 V or more, and the low-tap sources sit near 0.15 V at the fast corner.
Xbn pb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, half of the W=4 bias diode
Xbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide enough to leave Xbn 0.5 V at slow
Xbp2 vt pb vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 7.5 uA into the diode
Xbd vt vt vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.1 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ quarter of a tail, same density

* loads
Xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=48.5 $ 11.45 kohm with its heads, output tau near 0.3 ns, gain 1.42 at fast
Xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=48.5 $ as Xloadp

* estimated wire
cwire_outp outp vss 3f
cwire_outn outn vss 3f
.ends preamp
