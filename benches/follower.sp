Self-biased follower gain and headroom
.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/preamp.sp
.include ../cells/ladder.sp

.param vcm_in=0.4

* power the tha and the bias separately
vsup vdd 0 {vdd}
vsup_tha vdd_tha 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vgnd vss 0 0
iref vdd_bias ibias 20u

* set the ladder ends
vrefp vrefp_source 0 1.10
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.70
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

xdut inp inn outp outn trk trk_b vbp vdd_tha vss tha
xbias ibias vbp vdd_bias vss bias
xladder vrefn vrefp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* load with the preamps, taps k and 16-k
xpre0 outp outn vrefn vrefp pre0p pre0n ibias vdd vss preamp
xpre1 outp outn tap1 tap15 pre1p pre1n ibias vdd vss preamp
xpre2 outp outn tap2 tap14 pre2p pre2n ibias vdd vss preamp
xpre3 outp outn tap3 tap13 pre3p pre3n ibias vdd vss preamp
xpre4 outp outn tap4 tap12 pre4p pre4n ibias vdd vss preamp
xpre5 outp outn tap5 tap11 pre5p pre5n ibias vdd vss preamp
xpre6 outp outn tap6 tap10 pre6p pre6n ibias vdd vss preamp
xpre7 outp outn tap7 tap9 pre7p pre7n ibias vdd vss preamp
xpre8 outp outn tap8 tap8 pre8p pre8n ibias vdd vss preamp
xpre9 outp outn tap9 tap7 pre9p pre9n ibias vdd vss preamp
xpre10 outp outn tap10 tap6 pre10p pre10n ibias vdd vss preamp
xpre11 outp outn tap11 tap5 pre11p pre11n ibias vdd vss preamp
xpre12 outp outn tap12 tap4 pre12p pre12n ibias vdd vss preamp
xpre13 outp outn tap13 tap3 pre13p pre13n ibias vdd vss preamp
xpre14 outp outn tap14 tap2 pre14p pre14n ibias vdd vss preamp
xpre15 outp outn tap15 tap1 pre15p pre15n ibias vdd vss preamp
xpre16 outp outn vrefp vrefn pre16p pre16n ibias vdd vss preamp

.control
* measure the operating point
op
let vout_cm = (v(outp) + v(outn))/2
let msf_vsg = v(outp) - v(xdut.holdp)
let sf_p = v(outp) - abs(@m.xdut.xsfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sf_n = v(outn) - abs(@m.xdut.xsfn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let cs_p = v(vdd_tha) - v(outp) - abs(@m.xdut.xcsrcp.msky130_fd_pr__pfet_01v8[vdsat])
let cs_n = v(vdd_tha) - v(outn) - abs(@m.xdut.xcsrcn.msky130_fd_pr__pfet_01v8[vdsat])
let msf_margin_mv = 1000*min(sf_p, sf_n)
let mcs_margin_mv = 1000*min(cs_p, cs_n)
let tha_power_mw = -1000*v(vdd_tha)*i(vsup_tha)
let bias_power_mw = -1000*v(vdd_bias)*i(vsup_bias)
echo "vout_cm = $&vout_cm"
echo "msf_vsg = $&msf_vsg"
echo "msf_margin_mv = $&msf_margin_mv"
echo "mcs_margin_mv = $&mcs_margin_mv"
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
let ron_cs_ps = 1e12*@c.xdut.xcsp.c1[capacitance]/@m.xdut.xswp.msky130_fd_pr__nfet_01v8[gds]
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
