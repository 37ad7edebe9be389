* Circuit of the chain bandwidth bench, benches/bandwidth.py, which sets the input on each
* transition and runs .ac there; the model bench adds its .noise run at the stated input.
.include chain.inc
.include direct_input.inc

* INPUT, STATED AT x = 32
* Preamp 8 crosses at x = 32 and F0 carries it to s0. The bench moves vd to each
* transition in turn.
vcm cm 0 0.9
vd d 0 dc 0 ac 1
einp vinp_src cm d 0 0.5
einn vinn_src cm d 0 -0.5

* COMPARATORS AS LOADS
* Held in reset, as they are while the chain settles in hold.
vclock clkcmp 0 0
xfine0 vdd 0 s0p s0n clkcmp vdd fine0 fine0_n comparator
xfine1 vdd 0 s1p s1n clkcmp vdd fine1 fine1_n comparator
xfine2 vdd 0 s2p s2n clkcmp vdd fine2 fine2_n comparator
xfine3 vdd 0 s3p s3n clkcmp vdd fine3 fine3_n comparator
xfine4 vdd 0 s4p s4n clkcmp vdd fine4 fine4_n comparator
xfine5 vdd 0 s5p s5n clkcmp vdd fine5 fine5_n comparator
xfine6 vdd 0 s6p s6n clkcmp vdd fine6 fine6_n comparator
xfine7 vdd 0 s7p s7n clkcmp vdd fine7 fine7_n comparator
xfine8 vdd 0 s8p s8n clkcmp vdd fine8 fine8_n comparator
xfine9 vdd 0 s9p s9n clkcmp vdd fine9 fine9_n comparator
xfine10 vdd 0 s10p s10n clkcmp vdd fine10 fine10_n comparator
xfine11 vdd 0 s11p s11n clkcmp vdd fine11 fine11_n comparator
xfine12 vdd 0 s12p s12n clkcmp vdd fine12 fine12_n comparator
xfine13 vdd 0 s13p s13n clkcmp vdd fine13 fine13_n comparator
xfine14 vdd 0 s14p s14n clkcmp vdd fine14 fine14_n comparator
xfine15 vdd 0 s15p s15n clkcmp vdd fine15 fine15_n comparator
xcoarse0 vdd 0 p0p p0n clkcmp coarse0 coarse0_n coarse_comparator
xcoarse1 vdd 0 p2p p2n clkcmp coarse1 coarse1_n coarse_comparator
xcoarse2 vdd 0 p6p p6n clkcmp coarse2 coarse2_n coarse_comparator
xcoarse3 vdd 0 p10p p10n clkcmp coarse3 coarse3_n coarse_comparator
xcoarse4 vdd 0 p14p p14n clkcmp coarse4 coarse4_n coarse_comparator
xcoarse5 vdd 0 p16p p16n clkcmp coarse5 coarse5_n coarse_comparator

