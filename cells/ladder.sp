* Reference ladder
.subckt ladder vrefn vrefp r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vss

* segments from vrefn up to vrefp
Xseg1 vrefn r1 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ 250 ohm with the head resistance, wide for matching, head end down like every segment
Xseg2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg3 r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg4 r3 r4 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg5 r4 r5 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg6 r5 r6 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg7 r6 r7 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg8 r7 r8 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg9 r8 r9 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg10 r9 r10 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg11 r10 r11 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg12 r11 r12 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg13 r12 r13 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg14 r13 r14 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg15 r14 r15 vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
Xseg16 r15 vrefp vss sky130_fd_pr__res_high_po w=5.73 l=3.15 $ as Xseg1
.ends ladder
