Track-and-hold start-up from a supply ramp
.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/clkgen.sp
.include ../cells/tha_load.sp

.param vcm_in=0.4 full_scale=0.2

* ramp the supply over 100 ns
vsup vdd 0 pwl(0 0 100n {vdd})
vgnd vss 0 0
iref vdd ibias 20u

* set the ladder ends
vrefp vrefp_source 0 1.10
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 0.70
rrefn vrefn_source vrefn 10

* clock through 50 ohm, falling edges from 2.5 ns
vclk clk_drive 0 pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)
rclk clk_drive clk 50

* drive the full-scale tone through 50 ohm
vinp sigp 0 sin({vcm_in} {full_scale} 809.375meg 0 0 0)
vinn sign 0 sin({vcm_in} {-full_scale} 809.375meg 0 0 0)
rsrcp sigp inp 50
rsrcn sign inn 50

xclkgen clk trk trk_b lat enc_clk vdd vss clkgen
xdut inp inn outp outn trk trk_b vbp vdd vss tha
xbias ibias vbp vdd vss bias
xload outp outn vrefn vrefp ibias lat vdd vss tha_load

.save v(outp) v(outn) v(xdut.wellp) v(xdut.welln) v(trk) v(vdd)

.control
* power up from zero on every node
tran 50p 3000n uic
wrdata startup.txt v(outp) v(outn) v(xdut.wellp) v(xdut.welln)

* rerun from the operating point at full supply
let vdd_final = v(vdd)[length(v(vdd)) - 1]
alter @vsup[pwl] = [ 0 $&vdd_final 100n $&vdd_final ]
tran 50p 3000n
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
echo "band_mv = 12.5"
.endc
.end
