* Bias mirrors
.subckt bias ibias vbp vdd vss

* take the reference current
Xrefn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ Vov near 0.2 V at 20 uA, the length of the preamp bias mirrors that it feeds

* mirror it into the pmos diode
Xmirn vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA, copy of the reference diode
Xrefp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit of the track-and-hold sources, 2.5 uA/um

.ends bias
