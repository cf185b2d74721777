Track-and-hold held output, short record for mismatch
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
* 810 MHz makes 81 cycles in 20 samples and folds to 10 MHz, beside the 9.375 MHz of the
* tha bench. Keep the folded tone low: SFDR falls as it rises.
vcmp sigp tonep dc {vcm_in}
vcmn sign tonen dc {vcm_in}
vtonep tonep 0 sin(0 {full_scale} 810meg 0 0 0)
vtonen tonen 0 sin(0 {-full_scale} 810meg 0 0 0)
rsrcp sigp inp 50
rsrcn sign inn 50

xclkgen clk trk trk_b lat enc_clk prst_b vdd vss clkgen
xdut inp inn outp outn trk trk_b vbp vdd_tha vss tha
xbias ibias vbp vdd vss bias
xload outp outn vrefn vrefp ibias lat prst_b vdd vss tha_load

* Bound the truncation error rather than the step, as in the tha bench.
.options klu trtol=1
.save v(outp) v(outn) v(trk) v(vdd_tha)

.control
* run one cycle, then record 20 samples
let samples = 20
let period = @vclk[pulse][6]
let read_delay = 2.3e-9
let stop_time = @vclk[pulse][2] + (samples + 1.5)*period
tran 10p $&stop_time 0 50p
let half = v(vdd_tha)[0]/2
let first_edge = -1
meas tran first_edge when v(trk)=$&half fall=2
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
.endc
.end
