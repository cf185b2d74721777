clkgen edges, delays and power into the track-and-hold_s, latch and encoder loads

.include ../cells/clkgen.sp

* supply and clock
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* generator under test
xclkgen clk trk trk_b lat enc_clk vdd 0 clkgen

* switch and dummy gates
* Their channels sit at the input common mode, as in the track-and-hold_s.
vcommon common 0 0.4
xswitch_p common trk common 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xswitch_n common trk common 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.58 pd=40.58
xdummy_p common trk_b common 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xdummy_n common trk_b common 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* latch and encoder clock inputs
clatch_clocks lat 0 300f
cencoder_bridge enc_clk 0 10f

.save v(vdd) v(clk) v(trk) v(trk_b) v(lat) v(enc_clk) i(vsupply)
.tran 2p 30n

.control
run

* measure one cycle after start-up
let supply = v(vdd)[0]
let half = supply / 2
let high = supply * 0.9
let low = supply * 0.1

* set a sentinel in every figure
let unset = 1e99
let trk_fall_delay_s = unset
let trk_fall_s = unset
let hold_s = unset
let lat_delay_s = unset
let enc_delay_s = unset
let dummy_skew_s = unset
let supply_current_a = unset

meas tran trk_fall_delay_s trig v(clk) val=$&half fall=1 td=18n targ v(trk) val=$&half fall=1 td=18n
meas tran trk_fall_s trig v(trk) val=$&high fall=1 td=18n targ v(trk) val=$&low fall=1 td=18n
meas tran hold_s trig v(trk) val=$&half fall=1 td=18n targ v(trk) val=$&half rise=1 td=18n
meas tran lat_delay_s trig v(clk) val=$&half rise=1 td=18n targ v(lat) val=$&half rise=1 td=18n
meas tran enc_delay_s trig v(clk) val=$&half fall=1 td=18n targ v(enc_clk) val=$&half rise=1 td=18n
meas tran dummy_skew_s trig v(trk) val=$&half fall=1 td=18n targ v(trk_b) val=$&half rise=1 td=18n
meas tran supply_current_a avg i(vsupply) from=10n to=30n

* print only what was measured
let failed = 0
if trk_fall_delay_s = unset
  echo "error: trk fall delay not measured"
  let failed = 1
end
if trk_fall_s = unset
  echo "error: trk fall time not measured"
  let failed = 1
end
if hold_s = unset
  echo "error: hold time not measured"
  let failed = 1
end
if lat_delay_s = unset
  echo "error: lat delay not measured"
  let failed = 1
end
if enc_delay_s = unset
  echo "error: enc_clk delay not measured"
  let failed = 1
end
if dummy_skew_s = unset
  echo "error: dummy skew not measured"
  let failed = 1
end
if supply_current_a = unset
  echo "error: supply current not measured"
  let failed = 1
end

if failed = 0
  let trk_fall_delay_ps = trk_fall_delay_s * 1e12
  let trk_fall_ps = trk_fall_s * 1e12
  let hold_ns = hold_s * 1e9
  let lat_delay_ps = lat_delay_s * 1e12
  let enc_delay_ps = enc_delay_s * 1e12
  let dummy_skew_ps = dummy_skew_s * 1e12
  let clkgen_power_mw = -supply_current_a * supply * 1e3
  echo "trk_fall_delay_ps = $&trk_fall_delay_ps"
  echo "trk_fall_ps = $&trk_fall_ps"
  echo "hold_ns = $&hold_ns"
  echo "lat_delay_ps = $&lat_delay_ps"
  echo "enc_delay_ps = $&enc_delay_ps"
  echo "dummy_skew_ps = $&dummy_skew_ps"
  echo "clkgen_power_mw = $&clkgen_power_mw"
end
.endc

.end
