Track-and-hold start-up from a supply ramp
.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/clkgen.sp
.include ../cells/tha_load.sp

.param vcm_in=0.43 vref_bottom=0.73 vref_top=1.13 full_scale=0.2

* ramp the supply over 100 ns
vsup vdd 0 pwl(0 0 100n {vdd})
vgnd vss 0 0
iref vdd ibias 20u

* set the ladder ends
vrefp vrefp_source 0 {vref_top}
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 {vref_bottom}
rrefn vrefn_source vrefn 10

* clock through 50 ohm, falling edges from 2.5 ns
vclk clk_drive 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)
rclk clk_drive clk 50

* hold the input at full scale through 50 ohm
* A DC input holds the same levels every cycle, so the reference needs only a few cycles.
* At full scale one follower sits at the top of its swing, where its current source has the least headroom.
vinp sigp 0 {vcm_in + full_scale}
vinn sign 0 {vcm_in - full_scale}
rsrcp sigp inp 50
rsrcn sign inn 50

xclkgen clk trk trk_b lat enc_clk prst_b vdd vss clkgen
xdut inp inn outp outn trk trk_b vbp vdd vss tha
xbias ibias vbp vdd vss bias
xload outp outn vrefn vrefp ibias lat prst_b vdd vss tha_load

.options klu
.save v(outp) v(outn) v(xdut.wellp) v(xdut.welln) v(trk) v(vdd) v(inp) v(inn)

.control
* power up from zero on every node
* The post script asks the last 300 ns of reads to stay inside the band, so this 800 ns run
* fails any start-up slower than 500 ns, well inside the 2000 ns limit.
tran 50p 800n 0 1n uic
* Write 16 digits: around a clock edge ngspice takes steps of 1e-17 s, which 11 digits print as one instant.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(outp) v(outn) v(xdut.wellp) v(xdut.welln)

* average the input common mode over the last 20 ns
let run_end = time[length(time) - 1]
let window_start = run_end - 20n
let input_p = -1
let input_n = -1
meas tran input_p avg v(inp) from=$&window_start to=$&run_end
meas tran input_n avg v(inn) from=$&window_start to=$&run_end
if (input_p > 0) & (input_n > 0)
  let input_cm = (input_p + input_n)/2
  echo "input_cm = $&input_cm"
end

* rerun 50 ns from the operating point at full supply
let vdd_final = v(vdd)[length(v(vdd)) - 1]
alter @vsup[pwl] = [ 0 $&vdd_final 100n $&vdd_final ]
tran 50p 50n 0 1n
wrdata reference.txt v(outp) v(outn) v(xdut.wellp) v(xdut.welln)

* read 2.3 ns after each sampling edge
let half = v(vdd)[0]/2
let first_edge = -1
meas tran first_edge when v(trk)=$&half fall=1
if first_edge > 0
  let first_read_ns = 1e9*first_edge + 2.3
  echo "first_read_ns = $&first_read_ns"
end
echo "period_ns = 5"
echo "pattern_ns = 20"
echo "dwell_ns = 300"
echo "band_mv = 12.5"
.endc
.end
