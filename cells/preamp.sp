* Flash preamplifier
.subckt preamp inp inn refa refb outp outn prst_b vbn vdd vss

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
Xbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=13.16 ps=26.32 $ L 2, so the bleeders and the tails follow it closely
Xbp2 vt pb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=2 nf=2 ad=1.305 as=2.61 pd=10.16 ps=20.32 $ 7.5 uA into the diode; the tail current sets the output common mode through the loads
Xbd vt vt vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=1.1 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ quarter of a tail, same density

* loads
Xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=65.8 $ 15.4 kohm with its heads, gain 1.8 to 2.2 over the corners and crossings
Xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=65.8 $ as Xloadp

* bleeders
* They carry a third of each output's 60 uA, so that the larger loads leave the latch inputs near 1 V at slow,
* where the StrongARM slows sharply below 0.8 V.
Xbleedp outp pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=26.32 ps=52.64 $ 20 uA; each mV of mismatch moves the threshold 1.7 mV, so L 2, and W no larger because the drain sets the output pole
Xbleedn outn pb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=26.32 ps=52.64 $ as Xbleedp

* output reset
* A PMOS switch, because the outputs sit near vdd - 0.65 V, where an NMOS gate at vdd hardly conducts at slow.
Xreset outp prst_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ settles a full-scale output to 25 mV in 0.83 ns at slow; smallest, since prst_b swings 17 gates every cycle

* estimated wire
cwire_outp outp vss 3f
cwire_outn outn vss 3f
.ends preamp
