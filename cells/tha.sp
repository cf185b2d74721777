* Track-and-hold with self-biased followers
.subckt tha inp inn outp outn trk trk_b vbp vdd vss

* sample onto the hold nodes
Xswp holdp trk inp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=6 ad=5.8 pd=41.74 as=7.733 ps=55.65 $ 22 to 51 ohm over the swing at slow, and that change with the level sets the HD3 at the sample; hold on the three inner drains; 6.7 um fingers contacted at both ends keep the gate delay near 4 ps
Xswn holdn trk inn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=6 ad=5.8 pd=41.74 as=7.733 ps=55.65 $ same as the p side

* cancel the switch charge
Xdmp holdp trk_b holdp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=3 ad=3.867 pd=27.83 as=3.867 ps=27.83 $ absorbs the half of the channel charge that lands on Cs, fingers as short as the switch's
Xdmn holdn trk_b holdn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=3 ad=3.867 pd=27.83 as=3.867 ps=27.83 $ same as the p side

* hold the samples
Xcsp holdp vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4 $ 306 fF in four units, twice the follower gate load it shares charge with
Xcsn holdn vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=4 $ same as the p side

* buffer the held levels
Xsfp vss holdp outp wellp sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 as=11.6 ad=9.28 ps=82.9 pd=66.32 $ gm near 1.8 mS into the preamps, shortest lvt length for the least gate charge
Xsfn vss holdn outn welln sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 as=11.6 ad=9.28 ps=82.9 pd=66.32 $ same as the p side

* bias the followers
Xcsrcp outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ 200 uA, ten bias units, Vdsat near 0.16 V at the slow corner
Xcsrcn outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ same as the p side

* restore the follower gain
Xextp outp gatep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 20 uA, gm times the coupling ratio equals the output conductance
Xextn outn gaten vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as the p side

* couple from the opposite half
* MIM rather than the MOS capacitor of the published design, so the coupling ratio does not move with the swing.
Xccp gatep outn sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=4 $ 326 fF in four units against about 40 fF of gate, coupling ratio near 0.9
Xccn gaten outp sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 m=4 $ same as the p side

* bias the extra device gates
Xrbp gatep vbp vss sky130_fd_pr__res_high_po w=0.35 l=330 $ 300 kohm in 12 stripes, about 110 ns with Cc, settles at power-up and passes 9.375 MHz
Xrbn gaten vbp vss sky130_fd_pr__res_high_po w=0.35 l=330 $ same as the p side

* neutralize the follower gate charge
* The follower lags an 809 MHz input while it tracks, and as it recovers in hold its gate charge moves onto Cs
* and raises the held amplitude. Each hold node takes part of that charge back from the opposite output.
Xnp holdp outn sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 $ about 36 fF, for a held gain of at least 0.95 at 809 MHz at slow
Xnn holdn outp sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 $ same as the p side

* bias the wells from replicas
Xrepp vss holdp wellp wellp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one eighth of the main follower
Xrepn vss holdn welln welln sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as the p side
Xcrepp wellp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ 27.5 uA, the current density of the main follower
Xcrepn welln vbp vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.5 as=3.19 ad=3.19 ps=22.58 pd=22.58 $ same as the p side

.ends tha
