Self-biased follower gain and headroom
.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/tha_load.sp

.param vcm_in=0.43 vref_bottom=0.73 vref_top=1.13 hold_cap=306f
.csparam hold_cap={hold_cap}

* power the tha and the bias separately
vsup vdd 0 {vdd}
vsup_tha vdd_tha 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vgnd vss 0 0
iref vdd_bias ibias 20u

* set the ladder ends
vrefp vrefp_source 0 {vref_top}
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 {vref_bottom}
rrefn vrefn_source vrefn 10

* drive the inputs through 50 ohm
vinp sigp 0 dc {vcm_in} ac 0.5
vinn sign 0 dc {vcm_in} ac 0.5 180
rsrcp sigp inp 50
rsrcn sign inn 50

* hold track on through 50 ohm
vtrk trk_drive 0 {vdd}
vtrkb trkb_drive 0 0
rtrk trk_drive trk 50
rtrkb trkb_drive trk_b 50

* hold the latches evaluating, as lat is while trk is high
vlat lat_drive 0 {vdd}
rlat lat_drive lat 50

* hold the preamp outputs shorted, as prst_b is while trk is high
vprst prst_drive 0 0
rprst prst_drive prst_b 50

xdut inp inn outp outn trk trk_b vbp vdd_tha vss tha
xbias ibias vbp vdd_bias vss bias
xload outp outn vrefn vrefp ibias lat prst_b vdd vss tha_load

* copy one finger of each probed device
* An extracted tha has one device per finger under new names, so its devices cannot be probed.
* Each copy sits at the terminal voltages of its finger through unity-gain sources, which carry
* its current, so the copies do not load the DUT.
eshadow_vdd shadow_vdd 0 vdd_tha 0 1
eshadow_vss shadow_vss 0 vss 0 1
eshadow_vbp shadow_vbp 0 vbp 0 1
eshadow_trk shadow_trk 0 trk 0 1
eshadow_inp shadow_inp 0 inp 0 1
eshadow_outp shadow_outp 0 outp 0 1
eshadow_outn shadow_outn 0 outn 0 1
eshadow_holdp shadow_holdp 0 xdut.holdp 0 1
eshadow_holdn shadow_holdn 0 xdut.holdn 0 1
eshadow_wellp shadow_wellp 0 xdut.wellp 0 1
eshadow_welln shadow_welln 0 xdut.welln 0 1
xshadow_sfp shadow_vss shadow_holdp shadow_outp shadow_wellp sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one of the 8 follower fingers
xshadow_sfn shadow_vss shadow_holdn shadow_outn shadow_welln sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
xshadow_csp shadow_outp shadow_vbp shadow_vdd shadow_vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one of the 8 current source fingers
xshadow_csn shadow_outn shadow_vbp shadow_vdd shadow_vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xshadow_swp shadow_holdp shadow_trk shadow_inp shadow_vss sky130_fd_pr__nfet_01v8 w=6.666667 l=0.15 as=1.933 ad=1.933 ps=13.91 pd=13.91 $ one of the 6 switch fingers

.control
* measure the operating point
op
let vout_cm = (v(outp) + v(outn))/2
let msf_vsg = v(outp) - v(xdut.holdp)
let sf_p = v(outp) - abs(@m.xshadow_sfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sf_n = v(outn) - abs(@m.xshadow_sfn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cs_p = v(vdd_tha) - v(outp) - abs(@m.xshadow_csp.msky130_fd_pr__pfet_01v8[vdsat])
let cs_n = v(vdd_tha) - v(outn) - abs(@m.xshadow_csn.msky130_fd_pr__pfet_01v8[vdsat])
let msf_margin_mv = 1000*min(sf_p, sf_n)
let mcs_margin_mv = 1000*min(cs_p, cs_n)
let well_error_mv = 1000*max(abs(v(xdut.wellp) - v(outp)), abs(v(xdut.welln) - v(outn)))
let tha_power_mw = -1000*v(vdd_tha)*i(vsup_tha)
let bias_power_mw = -1000*v(vdd_bias)*i(vsup_bias)
echo "vout_cm = $&vout_cm"
echo "msf_vsg = $&msf_vsg"
echo "msf_margin_mv = $&msf_margin_mv"
echo "mcs_margin_mv = $&mcs_margin_mv"
echo "well_error_mv = $&well_error_mv"
echo "tha_power_mw = $&tha_power_mw"
echo "bias_power_mw = $&bias_power_mw"
let common = v(sigp)
let swing_low = common - 0.2
let swing_high = common + 0.2
set common_mode = $&common
set low_level = $&swing_low
set high_level = $&swing_high

* measure the gain at 10 MHz
ac lin 1 10meg 10meg
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "gain = $&gain"

* measure one half at both ends of full scale
* Each end is an operating point of its own with an ac run on it, because Cc opens at DC
* and a plain DC sweep would leave out the extra device.
alter @vinp[dc] = $low_level
alter @vinn[dc] = $high_level
ac lin 1 10meg 10meg
let gain_low = mag(v(outp))/mag(v(inp))
echo "gain_low = $&gain_low"
alter @vinp[dc] = $high_level
alter @vinn[dc] = $low_level
ac lin 1 10meg 10meg
let gain_high = mag(v(outp))/mag(v(inp))
echo "gain_high = $&gain_high"

* measure Ron x Cs at the top of the swing
* The hold capacitor has another name in an extracted netlist, so its design value stands in.
let ron_cs_ps = 1e12*hold_cap/(6*@m.xshadow_swp.msky130_fd_pr__nfet_01v8[gds])
echo "ron_cs_ps = $&ron_cs_ps"

* drive INN alone for the cross-coupling
* With INP held, outp moves only through the coupling from outn, so the ratio is the
* gain of one path. The loop through both halves is the product of two such paths,
* so while this ratio is below 1 it bounds the loop gain from above.
alter @vinp[dc] = $common_mode
alter @vinn[dc] = $common_mode
alter @vinp[acmag] = 0
ac lin 1 10meg 10meg
let loop_gain = mag(v(outp))/mag(v(outn))
echo "loop_gain = $&loop_gain"
.endc
.end
