* flash converter top level
.include bias.sp
.include clkgen.sp
.include tha.sp
.include ladder.sp
.include preamp.sp
.include latch.sp

.subckt flash inp inn vrefp vrefn ibias clk rst_n d3 d2 d1 d0 vdd vss

* bias and clocks
xbias ibias vbp vdd vss bias
xclkgen clk trk trk_b lat enc_clk prst_b vdd vss clkgen

* track-and-hold
xtha inp inn outp outn trk trk_b vbp vdd vss tha

* reference ladder
xladder vrefn vrefp r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vss ladder

* preamplifiers, pair A on tap k and pair B on tap 16-k
xpre0 outp outn vrefn vrefp pre0p pre0n prst_b ibias vdd vss preamp  $ dummy, end of the ladder
xpre1 outp outn r1 r15 pre1p pre1n prst_b ibias vdd vss preamp
xpre2 outp outn r2 r14 pre2p pre2n prst_b ibias vdd vss preamp
xpre3 outp outn r3 r13 pre3p pre3n prst_b ibias vdd vss preamp
xpre4 outp outn r4 r12 pre4p pre4n prst_b ibias vdd vss preamp
xpre5 outp outn r5 r11 pre5p pre5n prst_b ibias vdd vss preamp
xpre6 outp outn r6 r10 pre6p pre6n prst_b ibias vdd vss preamp
xpre7 outp outn r7 r9 pre7p pre7n prst_b ibias vdd vss preamp
xpre8 outp outn r8 r8 pre8p pre8n prst_b ibias vdd vss preamp
xpre9 outp outn r9 r7 pre9p pre9n prst_b ibias vdd vss preamp
xpre10 outp outn r10 r6 pre10p pre10n prst_b ibias vdd vss preamp
xpre11 outp outn r11 r5 pre11p pre11n prst_b ibias vdd vss preamp
xpre12 outp outn r12 r4 pre12p pre12n prst_b ibias vdd vss preamp
xpre13 outp outn r13 r3 pre13p pre13n prst_b ibias vdd vss preamp
xpre14 outp outn r14 r2 pre14p pre14n prst_b ibias vdd vss preamp
xpre15 outp outn r15 r1 pre15p pre15n prst_b ibias vdd vss preamp
xpre16 outp outn vrefp vrefn pre16p pre16n prst_b ibias vdd vss preamp  $ dummy, end of the ladder
cwire_outp outp vss 40f  $ estimated wire along the preamp array
cwire_outn outn vss 40f  $ estimated wire along the preamp array
cwire_pre0 pre0p pre0n 5f  $ estimated wire, stands in for a latch input
cwire_pre16 pre16p pre16n 5f  $ estimated wire, stands in for a latch input

* comparators
xlatch1 pre1p pre1n lat t1 vdd vss latch
xlatch2 pre2p pre2n lat t2 vdd vss latch
xlatch3 pre3p pre3n lat t3 vdd vss latch
xlatch4 pre4p pre4n lat t4 vdd vss latch
xlatch5 pre5p pre5n lat t5 vdd vss latch
xlatch6 pre6p pre6n lat t6 vdd vss latch
xlatch7 pre7p pre7n lat t7 vdd vss latch
xlatch8 pre8p pre8n lat t8 vdd vss latch
xlatch9 pre9p pre9n lat t9 vdd vss latch
xlatch10 pre10p pre10n lat t10 vdd vss latch
xlatch11 pre11p pre11n lat t11 vdd vss latch
xlatch12 pre12p pre12n lat t12 vdd vss latch
xlatch13 pre13p pre13n lat t13 vdd vss latch
xlatch14 pre14p pre14n lat t14 vdd vss latch
xlatch15 pre15p pre15n lat t15 vdd vss latch
cwire_lat lat vss 80f  $ estimated wire, latch clock spine

* encoder
.model encoder_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model encoder_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
.model encoder_logic d_cosim(simulation="$ROOT/build/encoder/encoder_cosim.so" delay=1e-12)
aencoder_in [rst_n enc_clk t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1]
+ [rst_n_d enc_clk_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] encoder_in
aencoder [rst_n_d enc_clk_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ [d3_d d2_d d1_d d0_d] encoder_logic
aencoder_out [d3_d d2_d d1_d d0_d] [d3 d2 d1 d0] encoder_out

.ends flash
