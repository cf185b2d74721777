* Track-and-hold with self-biased followers
.subckt tha inp inn outp outn trk trk_b vbp vdd vss

* sampling switches
Xswp holdp trk inp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16 $ Ron x Cs near 10 ps, hold node on the shared drain
Xswn holdn trk inn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 pd=20.58 as=5.8 ps=41.16 $ same as the p side

* half-size dummies
Xdmp holdp trk_b holdp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 pd=20.58 as=2.9 ps=20.58 $ takes back the half of the channel charge that lands on Cs
Xdmn holdn trk_b holdn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 pd=20.58 as=2.9 ps=20.58 $ same as the p side

* hold capacitors
Xcsp holdp vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150 fF, kT/C noise well below an LSB
Xcsn holdn vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ same as the p side

* main followers
Xsfp vss holdp outp wellp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=10 as=13.92 ad=11.6 ps=99.48 pd=82.9 $ gm near 3 mS for 0.25 ns into the preamp load
Xsfn vss holdn outn welln sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=10 as=13.92 ad=11.6 ps=99.48 pd=82.9 $ same as the p side

* follower current sources
Xcsrcp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ 160 uA, eight units of the bias diode
Xcsrcn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ same as the p side

* extra devices, gate driven from the opposite half
Xextp outp gatep vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 17.5 uA, gm times coupling ratio equals the output conductance
Xextn outn gaten vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ same as the p side

* cross coupling, MIM in place of the published MOS capacitor for linearity
Xccp gatep outn sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 $ 320 fF against about 40 fF of gate, coupling ratio near 0.9
Xccn gaten outp sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 $ same as the p side

* gate bias of the extra devices
Xrbp gatep vbp vss sky130_fd_pr__res_high_po w=0.35 l=220 $ 200 kohm, RC near 70 ns, settles at power-up and passes 9.375 MHz
Xrbn gaten vbp vss sky130_fd_pr__res_high_po w=0.35 l=220 $ same as the p side

* replica followers for the wells
Xrepp vss holdp wellp wellp sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one eighth of the main follower
Xrepn vss holdn welln welln sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as the p side
Xcrepp wellp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ 22.5 uA, current density of the main follower
Xcrepn welln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.5 as=2.61 ad=2.61 ps=18.58 pd=18.58 $ same as the p side

* estimated parasitics
cwell_p wellp vss 40f $ estimated n-well junction of the main follower
cwell_n welln vss 40f $ estimated n-well junction of the main follower
cwire_outp outp vss 40f $ estimated wire along the preamp array
cwire_outn outn vss 40f $ estimated wire along the preamp array

.ends tha
