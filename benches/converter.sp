squall-sampler converter, 809.375 MHz full-scale tone
.include ../cells/flash.sp

.param period=5n fin=809.375e6 vcm_in=0.43 peak=0.2
.param vref_bottom=0.73 vref_top=1.13
* record: 64 samples from the CLK fall at 12.5 ns, read until 342.5 ns

* supply and references
vdd vdd 0 {vdd}
vrefp refp_source 0 {vref_top}
rrefp refp_source vrefp 10
vrefn refn_source 0 {vref_bottom}
rrefn refn_source vrefn 10
iibias 0 ibias 20u

* input tone, 50 ohm per side
vinp inp_source 0 sin({vcm_in} {peak} {fin})
rinp inp_source inp 50
vinn inn_source 0 sin({vcm_in} {-peak} {fin})
rinn inn_source inn 50

* sample clock falls at 2.5 ns + k*5 ns
* CLK starts high, so the operating point is solved in track with each hold node on its input.
* Solved in hold, the floating hold nodes sit near ground, and the extra devices' gate bias
* recovers through its 300 kohm resistors over the whole record.
vclk clk_source 0 pulse({vdd} 0 2.5n 50p 50p 2.45n {period})
rclk clk_source clk 50
vrst rst_source 0 pulse(0 {vdd} 4n 50p 50p 1 2)
rrst rst_source rst_n 50

xdut inp inn vrefp vrefn ibias clk rst_n d3 d2 d1 d0 vdd 0 flash

.save v(d3) v(d2) v(d1) v(d0) v(xdut.outp) v(xdut.outn) v(xdut.lat) v(xdut.trk)
.save v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
.save v(vdd) v(vrefp) v(vrefn) v(ibias) i(vdd) i(vrefp) i(vrefn)
* Restore trtol 7, which ngspice lowers to 1 for the XSPICE encoder. At 1 the run
* takes 2.2 times the CPU for a 0.07 dB change of SNDR.
.option klu xtrtol=7 bypass=1
.tran 50p 342.5n

.control
run
* Write 16 digits: around a clock edge ngspice takes steps of 1e-17 s, which 11 digits print as one instant.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(d3) v(d2) v(d1) v(d0) v(xdut.outp) v(xdut.outn) v(xdut.lat) v(xdut.trk) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)

* power into every pin over the record
let supply = -v(vdd)*i(vdd) - v(vrefp)*i(vrefp) - v(vrefn)*i(vrefn) + v(ibias)*20u
meas tran power_w avg supply from=12.5n to=342.5n
meas tran vdd_level find v(vdd) at=12.5n
let power_mw = power_w*1e3

* describe the tone and the record
let tone_hz = @vinp[sin][2]
let period_ns = 1e9*@vclk[pulse][6]
print tone_hz
print period_ns
let first_sample_ns = 1e9*(@vclk[pulse][2] + 2*@vclk[pulse][6])
echo "first_sample_ns = $&first_sample_ns"
echo "samples = 64"
echo "vdd = $&vdd_level"
echo "power_mw = $&power_mw"
.endc
.end
