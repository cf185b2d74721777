Track-and-hold start-up from a supply ramp
.include ../cells/tha.sp
.include ../cells/bias.sp
.include ../cells/clkgen.sp
.include ../cells/preamp.sp
.include ../cells/ladder.sp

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
xladder vrefn vrefp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* load with the preamps, taps k and 16-k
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
