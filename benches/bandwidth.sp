fold_adc preamp input to comparator input bandwidth
.include chain.inc
.include direct_input.inc

* INPUT AT x = 32
* Preamp 8 crosses here and F0 carries it to s0, whose comparator is the load.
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

.ac dec 40 1meg 10g
.control
run
let gain = abs(v(s0p) - v(s0n))
meas ac gain_low find gain at=1meg
let corner = gain_low / sqrt(2)
meas ac f3db when gain=corner fall=1
let f3db_mhz = f3db / 1e6
let gain_dc = gain_low

* AT THE LATCH
* The comparator's own gain stage adds a pole before the strong-arm decides.
let latch = abs(v(xfine0.amp_p) - v(xfine0.amp_n))
meas ac latch_low find latch at=1meg
let latch_corner = latch_low / sqrt(2)
meas ac latch_f3db when latch=latch_corner fall=1
let latch_f3db_mhz = latch_f3db / 1e6
print f3db_mhz gain_dc latch_f3db_mhz
.endc
.end
