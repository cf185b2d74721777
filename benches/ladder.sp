Ladder and preamplifier thresholds behind the track-and-hold

.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/ladder.sp
.include ../cells/preamp.sp
.include ../cells/latch.sp

.param vcm_in=0.43 vref_bottom=0.73 vref_top=1.13

* supplies and bias, the preamps on their own supply for their current
vdd vdd 0 {vdd}
vddpre vddpre 0 {vdd}
vss vss 0 0
iref vdd ibias 20u
xbias ibias vbp vdd vss bias

* hold the track-and-hold in track through 50 ohm
vtrk trk_src 0 {vdd}
rtrk trk_src trk 50
vtrkb trkb_src 0 0
rtrkb trkb_src trk_b 50

* drive its inputs about vcm_in through 50 ohm per side, ramping the difference
vdiff diff 0 dc 0 ac 1 pwl(0 -0.5 1u 0.5 2u -0.5)
vcm cm 0 {vcm_in}
einp inp_src cm diff 0 0.5
einn inn_src cm diff 0 -0.5
rinp inp_src inp 50
rinn inn_src inn 50
xtha inp inn outp outn trk trk_b vbp vdd vss tha

* drive the ladder ends through 10 ohm reference buffers
vrefn refn_src 0 {vref_bottom}
rrefn refn_src t0 10
vrefp refp_src 0 {vref_top}
rrefp refp_src t16 10
xladder t0 t16 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* hold the latches in reset
vclk clk_src 0 0
rclk clk_src clk 50

* hold the preamp outputs released, as in hold
vprst prst_src 0 {vdd}
rprst prst_src prst_b 50

* load the follower with 15 channels and the two dummies
xpre1 outp outn t1 t15 pp1 pn1 prst_b ibias vddpre vss preamp
xlat1 pp1 pn1 clk q1 vdd vss latch
xpre2 outp outn t2 t14 pp2 pn2 prst_b ibias vddpre vss preamp
xlat2 pp2 pn2 clk q2 vdd vss latch
xpre3 outp outn t3 t13 pp3 pn3 prst_b ibias vddpre vss preamp
xlat3 pp3 pn3 clk q3 vdd vss latch
xpre4 outp outn t4 t12 pp4 pn4 prst_b ibias vddpre vss preamp
xlat4 pp4 pn4 clk q4 vdd vss latch
xpre5 outp outn t5 t11 pp5 pn5 prst_b ibias vddpre vss preamp
xlat5 pp5 pn5 clk q5 vdd vss latch
xpre6 outp outn t6 t10 pp6 pn6 prst_b ibias vddpre vss preamp
xlat6 pp6 pn6 clk q6 vdd vss latch
xpre7 outp outn t7 t9 pp7 pn7 prst_b ibias vddpre vss preamp
xlat7 pp7 pn7 clk q7 vdd vss latch
xpre8 outp outn t8 t8 pp8 pn8 prst_b ibias vddpre vss preamp
xlat8 pp8 pn8 clk q8 vdd vss latch
xpre9 outp outn t9 t7 pp9 pn9 prst_b ibias vddpre vss preamp
xlat9 pp9 pn9 clk q9 vdd vss latch
xpre10 outp outn t10 t6 pp10 pn10 prst_b ibias vddpre vss preamp
xlat10 pp10 pn10 clk q10 vdd vss latch
xpre11 outp outn t11 t5 pp11 pn11 prst_b ibias vddpre vss preamp
xlat11 pp11 pn11 clk q11 vdd vss latch
xpre12 outp outn t12 t4 pp12 pn12 prst_b ibias vddpre vss preamp
xlat12 pp12 pn12 clk q12 vdd vss latch
xpre13 outp outn t13 t3 pp13 pn13 prst_b ibias vddpre vss preamp
xlat13 pp13 pn13 clk q13 vdd vss latch
xpre14 outp outn t14 t2 pp14 pn14 prst_b ibias vddpre vss preamp
xlat14 pp14 pn14 clk q14 vdd vss latch
xpre15 outp outn t15 t1 pp15 pn15 prst_b ibias vddpre vss preamp
xlat15 pp15 pn15 clk q15 vdd vss latch
xdummy0 outp outn t0 t16 pp0 pn0 prst_b ibias vddpre vss preamp
xdummy16 outp outn t16 t0 pp16 pn16 prst_b ibias vddpre vss preamp
cwire_outp outp vss 40f  $ estimated wire along the preamp array
cwire_outn outn vss 40f  $ estimated wire along the preamp array
cwire_pp0 pp0 pn0 5f  $ estimated wire, stands in for a latch input
cwire_pp16 pp16 pn16 5f  $ estimated wire, stands in for a latch input

.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16)
.save v(outp) v(outn) v(pp1) v(pn1) v(pp2) v(pn2) v(pp3) v(pn3) v(pp4) v(pn4) v(pp5) v(pn5) v(pp6) v(pn6) v(pp7) v(pn7)
.save v(pp8) v(pn8) v(pp9) v(pn9) v(pp10) v(pn10) v(pp11) v(pn11) v(pp12) v(pn12) v(pp13) v(pn13) v(pp14) v(pn14)
.save v(pp15) v(pn15) v(vddpre) i(vrefp) i(vddpre)

.control

* read the ladder thresholds and the follower common mode
op
let thr = vector(16)
let thr[0] = v(t0) - v(t16)
let thr[1] = v(t1) - v(t15)
let thr[2] = v(t2) - v(t14)
let thr[3] = v(t3) - v(t13)
let thr[4] = v(t4) - v(t12)
let thr[5] = v(t5) - v(t11)
let thr[6] = v(t6) - v(t10)
let thr[7] = v(t7) - v(t9)
let thr[8] = v(t8) - v(t8)
let thr[9] = v(t9) - v(t7)
let thr[10] = v(t10) - v(t6)
let thr[11] = v(t11) - v(t5)
let thr[12] = v(t12) - v(t4)
let thr[13] = v(t13) - v(t3)
let thr[14] = v(t14) - v(t2)
let thr[15] = v(t15) - v(t1)
* Take each LSB as the step from the threshold below it, the first one from the dummy's taps 0 and 16.
let lsb = 1000*(thr[1,15] - thr[0,14])
let lsb_min_mv = vecmin(lsb)
let lsb_max_mv = vecmax(lsb)
let ladder_ua = -1e6*i(vrefp)
let vout_cm = (v(outp) + v(outn))/2
let held_zero = v(outp) - v(outn)
echo "lsb_min_mv = $&lsb_min_mv"
echo "lsb_max_mv = $&lsb_max_mv"
echo "ladder_ua = $&ladder_ua"
echo "vout_cm = $&vout_cm"

* report the preamp current
let preamp_ua = -1e6*i(vddpre)/17
let preamp_uw = preamp_ua*v(vddpre)
echo "preamp_ua = $&preamp_ua"
echo "preamp_uw = $&preamp_uw"

* ramp the drive up and back down across the full range
* The two ramps lag the preamps by the same amount in opposite directions, so the mean of the
* two crossings is the DC trip point.
tran 10n 2u 0 10n
let held = v(outp) - v(outn)
let last = length(held) - 1
let middle = floor(last/2)
let trip = 0*vector(16)
let lag = 0*vector(16)
let preamp_error = 0*vector(16)
let found = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let out = v(pp$k) - v(pn$k)
  let above = out gt 0
  let flips = mean(abs(above[1,last] - above[0,last-1]))*last
  if (above[0] = 0) & (above[middle] = 1) & (above[last] = 0) & (flips > 1.5) & (flips < 2.5)
    let rise = floor((1 - mean(above[0,middle]))*(middle + 1) + 0.5)
    let fall = middle + floor(mean(above[middle,last])*(last - middle + 1) + 0.5)
    let share = out[rise-1]/(out[rise-1] - out[rise])
    let held_up = held[rise-1] + share*(held[rise] - held[rise-1])
    let share = out[fall-1]/(out[fall-1] - out[fall])
    let held_down = held[fall-1] + share*(held[fall] - held[fall-1])
    let trip[$k] = (held_up + held_down)/2
    let lag[$k] = (held_up - held_down)/2
    let mirror = 16 - $k
    set mirror = "$&mirror"
    let preamp_error[$k] = trip[$k] - (v(t$k)[0] - v(t$mirror)[0])
    let found = found + 1
  else
    echo "channel $k has no single trip point on each ramp"
  end
end

* Compare each trip point with its ideal place, and with its own ladder taps to separate the preamp's share.
if found = 15
  let ideal = 0.05*(vector(16) - 8)
  let threshold_error_mv = 1000*vecmax(abs(trip[1,15] - ideal[1,15]))
  let preamp_error_mv = 1000*vecmax(abs(preamp_error[1,15]))
  echo "threshold_error_mv = $&threshold_error_mv"
  echo "preamp_error_mv = $&preamp_error_mv"
  let lag_mv = 1000*lag[1,15]
  echo ramp lag in mV: $&lag_mv
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let trip_mv = 1000*trip[$k]
    echo "trip_mv_$k = $&trip_mv"
  end

* measure gain and output time constant at thresholds 1, 8 and 15
* Cc opens at DC, so the drive that holds each trip point is found again from operating points:
* a first guess at the follower's DC gain, then one secant step.
  let gain_at = 0*vector(16)
  let tau_at = 0*vector(16)
  foreach k 1 8 15
    setplot tran1
    let target = trip[$k]
    let drive = (target - op1.held_zero)/0.9
    alter vdiff dc = $&drive
    op
    let first = v(outp) - v(outn)
    let slope = 0.9
    if abs(tran1.drive) > 0.05
      let slope = (first - op1.held_zero)/tran1.drive
    end
    let drive = tran1.drive + (tran1.target - first)/slope
    alter vdiff dc = $&drive
    ac dec 20 1meg 20g
    let gain = mag((v(pp$k) - v(pn$k))/(v(outp) - v(outn)))
    let top = length(gain) - 1
    let tran1.gain_at[$k] = gain[0]
    let inside = gain gt gain[0]/sqrt(2)
    let flips = mean(abs(inside[1,top] - inside[0,top-1]))*top
    if (inside[top] = 0) & (flips < 1.5)
      let edge = floor(mean(inside)*(top + 1) + 0.5)
      let f0 = log10(real(frequency[edge-1]))
      let f1 = log10(real(frequency[edge]))
      let g0 = gain[edge-1] - gain[0]/sqrt(2)
      let g1 = gain[edge] - gain[0]/sqrt(2)
      let tran1.tau_at[$k] = 1e9/(2*pi*10^(f0 - g0*(f1 - f0)/(g1 - g0)))
    else
      echo "channel $k has no single -3 dB point"
    end
  end
  setplot tran1
  let measured = vector(3)
  let measured[0] = gain_at[1]
  let measured[1] = gain_at[8]
  let measured[2] = gain_at[15]
  let preamp_gain_1 = gain_at[1]
  let preamp_gain_8 = gain_at[8]
  let preamp_gain_15 = gain_at[15]
  let preamp_gain_min = vecmin(measured)
  let preamp_gain_max = vecmax(measured)
  echo "preamp_gain_1 = $&preamp_gain_1"
  echo "preamp_gain_8 = $&preamp_gain_8"
  echo "preamp_gain_15 = $&preamp_gain_15"
  echo "preamp_gain_min = $&preamp_gain_min"
  echo "preamp_gain_max = $&preamp_gain_max"
  if (tau_at[1] > 0) & (tau_at[8] > 0) & (tau_at[15] > 0)
    let preamp_tau_ns = vecmax(tau_at)
    echo "preamp_tau_ns = $&preamp_tau_ns"
  end
end

.endc

.end
