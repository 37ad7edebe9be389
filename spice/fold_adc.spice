.subckt fold_adc VDD VSS VINP VINN VREFT VREFB IBIAS CLK EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 FINE10 FINE11 FINE12 FINE13 FINE14 FINE15
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
* CLOCKS
xclock VDD VSS CLK EN phi phib clkcmp clock_gen
cw_clkcmp clkcmp VSS 50f $ 500 um to 22 comparators
cw_phi phi VSS 10f $ 100 um to the switches
cw_phib phib VSS 10f

* TRACK AND HOLD
xhold VDD VSS VINP VINN phi phib holdp holdn track_hold

* STATIC CHAIN
xchain VDD VSS holdp holdn VREFT VREFB IBIAS EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 p0p p0n p1p p1n p2p p2n
+ p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n
+ p14p p14n p15p p15n p16p p16n s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p
+ s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n static_chain

* FINE COMPARATORS
xfine0 VDD VSS s0p s0n clkcmp EN FINE0 fine0_n comparator
xfine1 VDD VSS s1p s1n clkcmp EN FINE1 fine1_n comparator
xfine2 VDD VSS s2p s2n clkcmp EN FINE2 fine2_n comparator
xfine3 VDD VSS s3p s3n clkcmp EN FINE3 fine3_n comparator
xfine4 VDD VSS s4p s4n clkcmp EN FINE4 fine4_n comparator
xfine5 VDD VSS s5p s5n clkcmp EN FINE5 fine5_n comparator
xfine6 VDD VSS s6p s6n clkcmp EN FINE6 fine6_n comparator
xfine7 VDD VSS s7p s7n clkcmp EN FINE7 fine7_n comparator
xfine8 VDD VSS s8p s8n clkcmp EN FINE8 fine8_n comparator
xfine9 VDD VSS s9p s9n clkcmp EN FINE9 fine9_n comparator
xfine10 VDD VSS s10p s10n clkcmp EN FINE10 fine10_n comparator
xfine11 VDD VSS s11p s11n clkcmp EN FINE11 fine11_n comparator
xfine12 VDD VSS s12p s12n clkcmp EN FINE12 fine12_n comparator
xfine13 VDD VSS s13p s13n clkcmp EN FINE13 fine13_n comparator
xfine14 VDD VSS s14p s14n clkcmp EN FINE14 fine14_n comparator
xfine15 VDD VSS s15p s15n clkcmp EN FINE15 fine15_n comparator

* COARSE COMPARATORS
* on the preamps that cross at x = 0, 8, 24, 40, 56 and 64
xcoarse0 VDD VSS p0p p0n clkcmp COARSE0 coarse0_n coarse_comparator
xcoarse1 VDD VSS p2p p2n clkcmp COARSE1 coarse1_n coarse_comparator
xcoarse2 VDD VSS p6p p6n clkcmp COARSE2 coarse2_n coarse_comparator
xcoarse3 VDD VSS p10p p10n clkcmp COARSE3 coarse3_n coarse_comparator
xcoarse4 VDD VSS p14p p14n clkcmp COARSE4 coarse4_n coarse_comparator
xcoarse5 VDD VSS p16p p16n clkcmp COARSE5 coarse5_n coarse_comparator
.ends fold_adc
