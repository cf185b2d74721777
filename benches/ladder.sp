Ladder and preamplifier DC bench

.include ../cells/ladder.sp
.include ../cells/preamp.sp
.include ../cells/latch.sp
.include ../cells/bias.sp

* Set the follower common mode of the corner, from the follower bench (1.71 V slow, 1.8 V typical, 1.89 V fast)
.param vcm = {vdd < 1.75 ? 1.08 : (vdd > 1.85 ? 0.72 : 0.89)}
.param vdiff = 0

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 20u
xbias ibias vbp vdd vss bias

* drive the ladder ends through 10 ohm reference buffers
vrefn refn_src 0 0.70
rrefn refn_src t0 10
vrefp refp_src 0 1.10
rrefp refp_src t16 10
xladder t0 t16 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder

* stand in for the follower outputs
vinp inp_src 0 dc {vcm+vdiff/2} ac 0.5
vinn inn_src 0 dc {vcm-vdiff/2} ac 0.5 180
rinp inp_src outp 50
rinn inn_src outn 50

* hold the latches in reset
vclk clk_src 0 0
rclk clk_src clk 50

* load the ladder with 15 channels and the two dummies
xpre1 outp outn t1 t15 pp1 pn1 ibias vdd vss preamp
xlat1 pp1 pn1 clk q1 vdd vss latch
xpre2 outp outn t2 t14 pp2 pn2 ibias vdd vss preamp
xlat2 pp2 pn2 clk q2 vdd vss latch
xpre3 outp outn t3 t13 pp3 pn3 ibias vdd vss preamp
xlat3 pp3 pn3 clk q3 vdd vss latch
xpre4 outp outn t4 t12 pp4 pn4 ibias vdd vss preamp
xlat4 pp4 pn4 clk q4 vdd vss latch
xpre5 outp outn t5 t11 pp5 pn5 ibias vdd vss preamp
xlat5 pp5 pn5 clk q5 vdd vss latch
xpre6 outp outn t6 t10 pp6 pn6 ibias vdd vss preamp
xlat6 pp6 pn6 clk q6 vdd vss latch
xpre7 outp outn t7 t9 pp7 pn7 ibias vdd vss preamp
xlat7 pp7 pn7 clk q7 vdd vss latch
xpre8 outp outn t8 t8 pp8 pn8 ibias vdd vss preamp
xlat8 pp8 pn8 clk q8 vdd vss latch
xpre9 outp outn t9 t7 pp9 pn9 ibias vdd vss preamp
xlat9 pp9 pn9 clk q9 vdd vss latch
xpre10 outp outn t10 t6 pp10 pn10 ibias vdd vss preamp
xlat10 pp10 pn10 clk q10 vdd vss latch
xpre11 outp outn t11 t5 pp11 pn11 ibias vdd vss preamp
xlat11 pp11 pn11 clk q11 vdd vss latch
xpre12 outp outn t12 t4 pp12 pn12 ibias vdd vss preamp
xlat12 pp12 pn12 clk q12 vdd vss latch
xpre13 outp outn t13 t3 pp13 pn13 ibias vdd vss preamp
xlat13 pp13 pn13 clk q13 vdd vss latch
xpre14 outp outn t14 t2 pp14 pn14 ibias vdd vss preamp
xlat14 pp14 pn14 clk q14 vdd vss latch
xpre15 outp outn t15 t1 pp15 pn15 ibias vdd vss preamp
xlat15 pp15 pn15 clk q15 vdd vss latch
xdummy0 outp outn t0 t16 pp0 pn0 ibias vdd vss preamp
xdummy16 outp outn t16 t0 pp16 pn16 ibias vdd vss preamp

.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(pp1) v(pn1) v(pp8) v(pn8) v(pp15) v(pn15) i(vrefp)

.control

* read the thresholds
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
echo "lsb_min_mv = $&lsb_min_mv"
echo "lsb_max_mv = $&lsb_max_mv"
echo "ladder_ua = $&ladder_ua"

* keep the thresholds across the resets
let vd = thr[1]
set vd1 = $&vd
let vd = thr[8]
set vd8 = $&vd
let vd = thr[15]
set vd15 = $&vd

* measure the gain at thresholds 1, 8 and 15
alterparam vdiff = $vd1
reset
ac lin 1 1meg 1meg
let preamp_gain_1 = mag(v(pp1) - v(pn1))
echo "preamp_gain_1 = $&preamp_gain_1"

alterparam vdiff = $vd8
reset
ac lin 1 1meg 1meg
let preamp_gain_8 = mag(v(pp8) - v(pn8))
echo "preamp_gain_8 = $&preamp_gain_8"

alterparam vdiff = $vd15
reset
ac lin 1 1meg 1meg
let preamp_gain_15 = mag(v(pp15) - v(pn15))
echo "preamp_gain_15 = $&preamp_gain_15"

.endc

.end
