Self-biased follower gain and headroom
.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/preamp.sp
.include ../cells/ladder.sp

* supplies, the tha and the bias on their own sources for power
vsup vdd 0 {vdd}
vsup_tha vdd_tha 0 {vdd}
vsup_bias vdd_bias 0 {vdd}
vgnd vss 0 0
iref vdd_bias ibias 20u

* references
vrefp vrefp 0 1.3
vrefn vrefn 0 0.9

* inputs at the common mode through 50 ohm, differential ac
vinp sigp 0 dc 0.4 ac 0.5
vinn sign 0 dc 0.4 ac 0.5 180
rsrcp sigp inp 50
rsrcn sign inn 50

* track held on through 50 ohm
vtrk trk_drive 0 {vdd}
vtrkb trkb_drive 0 0
rtrk trk_drive trk 50
rtrkb trkb_drive trk_b 50

xdut inp inn outp outn trk trk_b vbp vdd_tha vss tha
xbias ibias vbp vdd_bias vss bias
xladder vrefn vrefp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* preamp load, taps k and 16-k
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
op
let vout_cm = (v(outp) + v(outn))/2
let msf_vsg = v(outp) - v(xdut.holdp)
let sd_sfp = v(outp)
let sd_sfn = v(outn)
let vdsat_sfp = abs(@m.xdut.xsfp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_sfn = abs(@m.xdut.xsfn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_csp = abs(@m.xdut.xcsrcp.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_csn = abs(@m.xdut.xcsrcn.msky130_fd_pr__pfet_01v8[vdsat])
let msf_p = v(outp) - vdsat_sfp
let msf_n = v(outn) - vdsat_sfn
let mcs_p = v(vdd_tha) - v(outp) - vdsat_csp
let mcs_n = v(vdd_tha) - v(outn) - vdsat_csn
let msf_margin_mv = 1000*min(msf_p, msf_n)
let mcs_margin_mv = 1000*min(mcs_p, mcs_n)
let tha_power_mw = -1000*v(vdd_tha)*i(vsup_tha)
let bias_power_mw = -1000*v(vdd_bias)*(i(vsup_bias))
let i_sf = @m.xdut.xsfp.msky130_fd_pr__pfet_01v8_lvt[id]
let gm_sf = @m.xdut.xsfp.msky130_fd_pr__pfet_01v8_lvt[gm]
let gds_sf = @m.xdut.xsfp.msky130_fd_pr__pfet_01v8_lvt[gds]
let gds_cs = @m.xdut.xcsrcp.msky130_fd_pr__pfet_01v8[gds]
let gm_x = @m.xdut.xextp.msky130_fd_pr__pfet_01v8[gm]
let gds_x = @m.xdut.xextp.msky130_fd_pr__pfet_01v8[gds]
print i_sf gm_sf gds_sf gds_cs gm_x gds_x vdsat_sfp vdsat_csp v(xdut.wellp) v(outp) v(xdut.holdp) v(vbp) v(ibias) v(xdut.gatep)
echo "vout_cm = $&vout_cm"
echo "msf_vsg = $&msf_vsg"
echo "msf_margin_mv = $&msf_margin_mv"
echo "mcs_margin_mv = $&mcs_margin_mv"
echo "tha_power_mw = $&tha_power_mw"
echo "bias_power_mw = $&bias_power_mw"

ac lin 1 10meg 10meg
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
echo "gain = $&gain"

ac dec 50 1meg 10g
let hold_gain = mag(v(outp) - v(outn))/mag(v(xdut.holdp) - v(xdut.holdn))
meas ac f3db when hold_gain=0.70710678 fall=1
let tau_ns = 1e9/(2*pi*f3db)
echo "tau_ns = $&tau_ns"

alter @vinp[dc] = 0.2
alter @vinn[dc] = 0.6
ac lin 1 10meg 10meg
let gain_low = mag(v(outp))/mag(v(inp))
echo "gain_low = $&gain_low"
alter @vinp[dc] = 0.6
alter @vinn[dc] = 0.2
ac lin 1 10meg 10meg
let gain_high = mag(v(outp))/mag(v(inp))
echo "gain_high = $&gain_high"

alter @vinp[dc] = 0.4
alter @vinn[dc] = 0.4
alter @vinp[acmag] = 0
ac lin 1 10meg 10meg
let loop_gain = mag(v(outp))/mag(v(outn))
echo "loop_gain = $&loop_gain"
.endc
.end
