* Comparator array load of the track-and-hold
.include ladder.sp
.include preamp.sp
.include latch.sp

.subckt tha_load outp outn vrefn vrefp vbn lat prst_b vdd vss

* reference ladder
xladder vrefn vrefp tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vss ladder

* preamplifiers, pair A on tap k and pair B on tap 16-k
xpre0 outp outn vrefn vrefp pre0p pre0n prst_b vbn vdd vss preamp
xpre1 outp outn tap1 tap15 pre1p pre1n prst_b vbn vdd vss preamp
xpre2 outp outn tap2 tap14 pre2p pre2n prst_b vbn vdd vss preamp
xpre3 outp outn tap3 tap13 pre3p pre3n prst_b vbn vdd vss preamp
xpre4 outp outn tap4 tap12 pre4p pre4n prst_b vbn vdd vss preamp
xpre5 outp outn tap5 tap11 pre5p pre5n prst_b vbn vdd vss preamp
xpre6 outp outn tap6 tap10 pre6p pre6n prst_b vbn vdd vss preamp
xpre7 outp outn tap7 tap9 pre7p pre7n prst_b vbn vdd vss preamp
xpre8 outp outn tap8 tap8 pre8p pre8n prst_b vbn vdd vss preamp
xpre9 outp outn tap9 tap7 pre9p pre9n prst_b vbn vdd vss preamp
xpre10 outp outn tap10 tap6 pre10p pre10n prst_b vbn vdd vss preamp
xpre11 outp outn tap11 tap5 pre11p pre11n prst_b vbn vdd vss preamp
xpre12 outp outn tap12 tap4 pre12p pre12n prst_b vbn vdd vss preamp
xpre13 outp outn tap13 tap3 pre13p pre13n prst_b vbn vdd vss preamp
xpre14 outp outn tap14 tap2 pre14p pre14n prst_b vbn vdd vss preamp
xpre15 outp outn tap15 tap1 pre15p pre15n prst_b vbn vdd vss preamp
xpre16 outp outn vrefp vrefn pre16p pre16n prst_b vbn vdd vss preamp
cwire_outp outp vss 40f $ estimated wire along the preamp array, as in the converter
cwire_outn outn vss 40f $ estimated wire along the preamp array, as in the converter
cwire_pre0 pre0p pre0n 5f $ estimated wire, as in the converter
cwire_pre16 pre16p pre16n 5f $ estimated wire, as in the converter

* comparators on the latch clock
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
cwire_lat lat vss 80f $ estimated latch clock spine, as in the converter

.ends tha_load
