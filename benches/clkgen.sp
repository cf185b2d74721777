clkgen edges, delays and power into the track-and-hold, latch and encoder loads

.include ../cells/clkgen.sp
.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/tha_load.sp

.param vcm_in=0.43 vref_bottom=0.73 vref_top=1.13

* power the generator on its own
vsupply vdd_clock 0 {vdd}
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd ibias 20u

* clock through 50 ohm
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_source clk 50

* generator under test
xclkgen clk trk trk_b lat enc_clk prst_b vdd_clock vss clkgen

* load trk and trk_b with the track-and-hold
* Its switches and dummies see the input common mode through 50 ohm, as in the converter.
vinp inp_source 0 {vcm_in}
rinp inp_source inp 50
vinn inn_source 0 {vcm_in}
rinn inn_source inn 50
xtha inp inn outp outn trk trk_b vbp vdd vss tha
xbias ibias vbp vdd vss bias

* load lat with the comparator array
vrefp vrefp_source 0 {vref_top}
rrefp vrefp_source vrefp 10
vrefn vrefn_source 0 {vref_bottom}
rrefn vrefn_source vrefn 10
xload outp outn vrefn vrefp ibias lat prst_b vdd vss tha_load

* encoder clock input
cencoder_bridge enc_clk vss 10f

.options klu
.save v(vdd_clock) v(clk) v(trk) v(trk_b) v(lat) v(enc_clk) v(prst_b) i(vsupply)
.tran 2p 20n 0 10p

.control
run

* measure the third cycle
let supply = v(vdd_clock)[0]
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
let release_s = unset
let supply_current_a = unset

meas tran trk_fall_delay_s trig v(clk) val=$&half fall=1 td=13n targ v(trk) val=$&half fall=1 td=13n
meas tran trk_fall_s trig v(trk) val=$&high fall=1 td=13n targ v(trk) val=$&low fall=1 td=13n
meas tran hold_s trig v(trk) val=$&half fall=1 td=13n targ v(trk) val=$&half rise=1 td=13n
meas tran lat_delay_s trig v(clk) val=$&half rise=1 td=13n targ v(lat) val=$&half rise=1 td=13n
meas tran enc_delay_s trig v(clk) val=$&half fall=1 td=13n targ v(enc_clk) val=$&half rise=1 td=13n
meas tran dummy_skew_s trig v(trk) val=$&half fall=1 td=13n targ v(trk_b) val=$&half rise=1 td=13n
meas tran release_s trig v(trk) val=$&half fall=1 td=13n targ v(prst_b) val=$&half rise=1 td=13n
meas tran supply_current_a avg i(vsupply) from=8n to=18n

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
if release_s = unset
  echo "error: prst_b release not measured"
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
  let release_ps = release_s * 1e12
  let clkgen_power_mw = -supply_current_a * supply * 1e3
  echo "trk_fall_delay_ps = $&trk_fall_delay_ps"
  echo "trk_fall_ps = $&trk_fall_ps"
  echo "hold_ns = $&hold_ns"
  echo "lat_delay_ps = $&lat_delay_ps"
  echo "enc_delay_ps = $&enc_delay_ps"
  echo "dummy_skew_ps = $&dummy_skew_ps"
  echo "release_ps = $&release_ps"
  echo "clkgen_power_mw = $&clkgen_power_mw"
end
.endc

.end
