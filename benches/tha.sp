Track-and-hold held output at 809.375 MHz
.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/clkgen.sp
.include ../cells/tha_load.sp

.param vcm_in=0.43 vref_bottom=0.73 vref_top=1.13 full_scale=0.2

* power the blocks
vsup vdd 0 {vdd}
vsup_tha vdd_tha 0 {vdd}
vgnd vss 0 0
iref vdd ibias 20u

* set the ladder ends
vrefp vrefp_source 0 {vref_top}
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 {vref_bottom}
rrefn vrefn_source vrefn 10

* clock through 50 ohm, falling from 2.5 ns
vclk clk_drive 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)
rclk clk_drive clk 50

* drive a coherent tone through 50 ohm
vcmp sigp tonep dc {vcm_in}
vcmn sign tonen dc {vcm_in}
vtonep tonep 0 sin(0 {full_scale} 809.375meg 0 0 0)
vtonen tonen 0 sin(0 {-full_scale} 809.375meg 0 0 0)
rsrcp sigp inp 50
rsrcn sign inn 50

xclkgen clk trk trk_b lat enc_clk prst_b vdd vss clkgen
xdut inp inn outp outn trk trk_b vbp vdd_tha vss tha
xbias ibias vbp vdd vss bias
xload outp outn vrefn vrefp ibias lat prst_b vdd vss tha_load

* copy one finger of each probed device
* An extracted tha has one device per finger under new names, so its devices cannot be probed.
* Each copy sits at the terminal voltages of its finger through unity-gain sources, which carry
* its current, so the copies do not load the DUT.
eshadow_vdd shadow_vdd 0 vdd_tha 0 1
eshadow_vbp shadow_vbp 0 vbp 0 1
eshadow_outp shadow_outp 0 outp 0 1
eshadow_outn shadow_outn 0 outn 0 1
eshadow_gatep shadow_gatep 0 xdut.gatep 0 1
eshadow_gaten shadow_gaten 0 xdut.gaten 0 1
xshadow_csp shadow_outp shadow_vbp shadow_vdd shadow_vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ one of the 8 current source fingers
xshadow_csn shadow_outn shadow_vbp shadow_vdd shadow_vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
xshadow_extp shadow_outp shadow_gatep shadow_vdd shadow_vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ the extra device, a single finger
xshadow_extn shadow_outn shadow_gaten shadow_vdd shadow_vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

* Bound the truncation error rather than the step. Against a 10 ps step limit this moves
* SFDR by 0.1 dB at slow and 0.4 dB at typical, in half the run time.
.options klu trtol=1
.save v(outp) v(outn) v(trk) v(vdd_tha) v(tonep)
.save @m.xshadow_csp.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_csn.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xshadow_extp.msky130_fd_pr__pfet_01v8[vdsat] @m.xshadow_extn.msky130_fd_pr__pfet_01v8[vdsat]

.control
* run two cycles, then record 64 samples
let samples = 64
let period = @vclk[pulse][6]
let read_delay = 2.3e-9
let stop_time = @vclk[pulse][2] + (samples + 2.5)*period
tran 10p $&stop_time 0 50p
let half = v(vdd_tha)[0]/2
let full_scale_dc = vecmax(v(tonep))
set half_level = $&half
set full_scale_level = $&full_scale_dc
let first_edge = -1
meas tran first_edge when v(trk)=$&half fall=3
if first_edge > 0
  let first_sample_ns = 1e9*first_edge
  echo "first_sample_ns = $&first_sample_ns"
end

* describe the tone and the record from their sources
let tone_hz = @vtonep[sin][2]
let tone_amplitude_v = @vtonep[sin][1] - @vtonen[sin][1]
let period_ns = 1e9*period
let read_delay_ns = 1e9*read_delay
print tone_hz
print tone_amplitude_v
print period_ns
print samples
print read_delay_ns
* Write 16 digits: around a clock edge ngspice takes steps of 1e-17 s, which 11 digits print as one instant.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata held.txt v(outp) v(outn)

* find the least current source headroom
let mcs_p = v(vdd_tha) - v(outp) - abs(@m.xshadow_csp.msky130_fd_pr__pfet_01v8[vdsat])
let mcs_n = v(vdd_tha) - v(outn) - abs(@m.xshadow_csn.msky130_fd_pr__pfet_01v8[vdsat])
let mcs_margin_min_mv = 1000*min(vecmin(mcs_p), vecmin(mcs_n))
echo "mcs_margin_min_mv = $&mcs_margin_min_mv"

* find the least extra device headroom
let ext_p = v(vdd_tha) - v(outp) - abs(@m.xshadow_extp.msky130_fd_pr__pfet_01v8[vdsat])
let ext_n = v(vdd_tha) - v(outn) - abs(@m.xshadow_extn.msky130_fd_pr__pfet_01v8[vdsat])
let ext_margin_min_mv = 1000*min(vecmin(ext_p), vecmin(ext_n))
echo "ext_margin_min_mv = $&ext_margin_min_mv"

* estimate the settling time constant in hold
* The error against the end of the hold is read 0.5 and 1 ns after each of the
* first 8 sampling edges, and the sample with the largest error gives the figure.
let held = v(outp) - v(outn)
let error_best = 0
let settle_tau_ns = -1
let k = 0
if first_edge < 0
  let k = 8
end
while k < 8
  let t_early = first_edge + k*period + 0.5e-9
  let t_late = first_edge + k*period + 1e-9
  let t_end = first_edge + k*period + 3.2e-9
  meas tran v_early find held at=$&t_early
  meas tran v_late find held at=$&t_late
  meas tran v_end find held at=$&t_end
  let error_early = abs(v_early - v_end)
  let error_late = abs(v_late - v_end)
  if error_early > error_best
    let error_best = error_early
    let settle_tau_ns = 0.5/ln(error_early/error_late)
  end
  let k = k + 1
end
if settle_tau_ns > 0
  echo "settle_tau_ns = $&settle_tau_ns"
end

* measure the pedestal with a DC input
* Each output steps from late in track to the read instant at the third sampling
* edge. With the input at the common mode, pedestal_mv is the larger step of the two
* halves. At full scale, pedestal_diff_mv is the step of the differential output.
* Only the amplitude is changed, so each source keeps its own frequency and phase.
let dc_p = @vtonep[sin]
let dc_n = @vtonen[sin]
let dc_p[1] = 0
let dc_n[1] = 0
alter @vtonep[sin] = dc_p
alter @vtonen[sin] = dc_n
tran 10p 16n 0 50p
let edge = -1
meas tran edge when v(trk)=$half_level fall=3
let t_before = edge - 0.2e-9
let t_after = edge + read_delay
meas tran p_before find v(outp) at=$&t_before
meas tran p_after find v(outp) at=$&t_after
meas tran n_before find v(outn) at=$&t_before
meas tran n_after find v(outn) at=$&t_after
let step_p = p_after - p_before
let step_n = n_after - n_before
let pedestal_mv = 1000*max(abs(step_p), abs(step_n))
if edge > 0
  echo "pedestal_mv = $&pedestal_mv"
end

let dc_p = @vtonep[sin]
let dc_n = @vtonen[sin]
let dc_p[0] = $full_scale_level
let dc_n[0] = -$full_scale_level
alter @vtonep[sin] = dc_p
alter @vtonen[sin] = dc_n
tran 10p 16n 0 50p
let edge = -1
meas tran edge when v(trk)=$half_level fall=3
let t_before = edge - 0.2e-9
let t_after = edge + read_delay
let held_dc = v(outp) - v(outn)
meas tran d_before find held_dc at=$&t_before
meas tran d_after find held_dc at=$&t_after
let pedestal_diff_mv = 1000*(d_after - d_before)
if edge > 0
  echo "pedestal_diff_mv = $&pedestal_diff_mv"
end
.endc
.end
