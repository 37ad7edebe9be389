folder_bank bench: zero crossings of the 16 fine outputs, output common mode, bandwidth and fold settling
* Written by tools/folder_bank_bench.py (python3 tools/folder_bank_bench.py > benches/folder_bank.sp).
.include ../spice/folder_bank.spice

vdd vdd 0 {vdd}
.param vcm = {vdd - 0.36}

* NFOLD BIAS
ibias vdd nbias 20u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16

* PREAMP STAND-IN
* The input x is the node voltage of x, in LSB.
vx x 0 dc 32 pwl(0 31.5 1n 31.5 1.1n 47.5)
bsrc0p src0p 0 v = vcm + 0.18 * tanh((v(x) - 0) / 5)
bsrc0n src0n 0 v = vcm - 0.18 * tanh((v(x) - 0) / 5)
xrsrc0p src0p p0p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc0n src0n p0n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc1p src1p 0 v = vcm + 0.18 * tanh((v(x) - 4) / 5)
bsrc1n src1n 0 v = vcm - 0.18 * tanh((v(x) - 4) / 5)
xrsrc1p src1p p1p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc1n src1n p1n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc2p src2p 0 v = vcm + 0.18 * tanh((v(x) - 8) / 5)
bsrc2n src2n 0 v = vcm - 0.18 * tanh((v(x) - 8) / 5)
xrsrc2p src2p p2p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc2n src2n p2n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc3p src3p 0 v = vcm + 0.18 * tanh((v(x) - 12) / 5)
bsrc3n src3n 0 v = vcm - 0.18 * tanh((v(x) - 12) / 5)
xrsrc3p src3p p3p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc3n src3n p3n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc4p src4p 0 v = vcm + 0.18 * tanh((v(x) - 16) / 5)
bsrc4n src4n 0 v = vcm - 0.18 * tanh((v(x) - 16) / 5)
xrsrc4p src4p p4p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc4n src4n p4n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc5p src5p 0 v = vcm + 0.18 * tanh((v(x) - 20) / 5)
bsrc5n src5n 0 v = vcm - 0.18 * tanh((v(x) - 20) / 5)
xrsrc5p src5p p5p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc5n src5n p5n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc6p src6p 0 v = vcm + 0.18 * tanh((v(x) - 24) / 5)
bsrc6n src6n 0 v = vcm - 0.18 * tanh((v(x) - 24) / 5)
xrsrc6p src6p p6p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc6n src6n p6n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc7p src7p 0 v = vcm + 0.18 * tanh((v(x) - 28) / 5)
bsrc7n src7n 0 v = vcm - 0.18 * tanh((v(x) - 28) / 5)
xrsrc7p src7p p7p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc7n src7n p7n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc8p src8p_dc 0 v = vcm + 0.18 * tanh((v(x) - 32) / 5)
bsrc8n src8n_dc 0 v = vcm - 0.18 * tanh((v(x) - 32) / 5)
vac8p src8p src8p_dc dc 0 ac 0.5
vac8n src8n src8n_dc dc 0 ac 0.5 180
xrsrc8p src8p p8p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc8n src8n p8n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc9p src9p 0 v = vcm + 0.18 * tanh((v(x) - 36) / 5)
bsrc9n src9n 0 v = vcm - 0.18 * tanh((v(x) - 36) / 5)
xrsrc9p src9p p9p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc9n src9n p9n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc10p src10p 0 v = vcm + 0.18 * tanh((v(x) - 40) / 5)
bsrc10n src10n 0 v = vcm - 0.18 * tanh((v(x) - 40) / 5)
xrsrc10p src10p p10p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc10n src10n p10n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc11p src11p 0 v = vcm + 0.18 * tanh((v(x) - 44) / 5)
bsrc11n src11n 0 v = vcm - 0.18 * tanh((v(x) - 44) / 5)
xrsrc11p src11p p11p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc11n src11n p11n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc12p src12p 0 v = vcm + 0.18 * tanh((v(x) - 48) / 5)
bsrc12n src12n 0 v = vcm - 0.18 * tanh((v(x) - 48) / 5)
xrsrc12p src12p p12p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc12n src12n p12n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc13p src13p 0 v = vcm + 0.18 * tanh((v(x) - 52) / 5)
bsrc13n src13n 0 v = vcm - 0.18 * tanh((v(x) - 52) / 5)
xrsrc13p src13p p13p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc13n src13n p13n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc14p src14p 0 v = vcm + 0.18 * tanh((v(x) - 56) / 5)
bsrc14n src14n 0 v = vcm - 0.18 * tanh((v(x) - 56) / 5)
xrsrc14p src14p p14p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc14n src14n p14n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc15p src15p 0 v = vcm + 0.18 * tanh((v(x) - 60) / 5)
bsrc15n src15n 0 v = vcm - 0.18 * tanh((v(x) - 60) / 5)
xrsrc15p src15p p15p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc15n src15n p15n 0 sky130_fd_pr__res_high_po w=1 l=21
bsrc16p src16p 0 v = vcm + 0.18 * tanh((v(x) - 64) / 5)
bsrc16n src16n 0 v = vcm - 0.18 * tanh((v(x) - 64) / 5)
xrsrc16p src16p p16p 0 sky130_fd_pr__res_high_po w=1 l=21
xrsrc16n src16n p16n 0 sky130_fd_pr__res_high_po w=1 l=21

* BANK
xdut vdd 0 nbias p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n
+ p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n s0p s0n s1p s1n s2p s2n s3p
+ s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p
+ s14n s15p s15n folder_bank

* FINE COMPARATOR INPUTS
vcmp cmp 0 0.3
xcmp0p cmp s0p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp0n cmp s0n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp1p cmp s1p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp1n cmp s1n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp2p cmp s2p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp2n cmp s2n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp3p cmp s3p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp3n cmp s3n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp4p cmp s4p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp4n cmp s4n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp5p cmp s5p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp5n cmp s5n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp6p cmp s6p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp6n cmp s6n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp7p cmp s7p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp7n cmp s7n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp8p cmp s8p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp8n cmp s8n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp9p cmp s9p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp9n cmp s9n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp10p cmp s10p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp10n cmp s10n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp11p cmp s11p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp11n cmp s11n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp12p cmp s12p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp12n cmp s12n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp13p cmp s13p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp13n cmp s13n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp14p cmp s14p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp14n cmp s14n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp15p cmp s15p cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16
xcmp15n cmp s15n cmp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=4.56 ps=9.16

.save v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(s7p) v(s7n) v(s8p) v(s8n) v(s9p) v(s9n) v(s10p) v(s10n) v(s11p) v(s11n) v(s12p) v(s12n) v(s13p) v(s13n) v(s14p) v(s14n) v(s15p) v(s15n) v(p8p) v(p8n)

.control
set num_threads=1

* CROSSINGS
dc vx -2 66 0.02
let d0 = v(s0p) - v(s0n)
let d1 = v(s1p) - v(s1n)
let d2 = v(s2p) - v(s2n)
let d3 = v(s3p) - v(s3n)
let d4 = v(s4p) - v(s4n)
let d5 = v(s5p) - v(s5n)
let d6 = v(s6p) - v(s6n)
let d7 = v(s7p) - v(s7n)
let d8 = v(s8p) - v(s8n)
let d9 = v(s9p) - v(s9n)
let d10 = v(s10p) - v(s10n)
let d11 = v(s11p) - v(s11n)
let d12 = v(s12p) - v(s12n)
let d13 = v(s13p) - v(s13n)
let d14 = v(s14p) - v(s14n)
let d15 = v(s15p) - v(s15n)
let errmax = 0
let errsum = 0
let cross_s0_16_lsb = 999
meas dc cross_s0_16_lsb when d0=0 from=14.5 to=17.5
let err = abs(cross_s0_16_lsb - 16)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s0_32_lsb = 999
meas dc cross_s0_32_lsb when d0=0 from=30.5 to=33.5
let err = abs(cross_s0_32_lsb - 32)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s0_48_lsb = 999
meas dc cross_s0_48_lsb when d0=0 from=46.5 to=49.5
let err = abs(cross_s0_48_lsb - 48)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s1_1_lsb = 999
meas dc cross_s1_1_lsb when d1=0 from=-0.5 to=2.5
let err = abs(cross_s1_1_lsb - 1)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s1_17_lsb = 999
meas dc cross_s1_17_lsb when d1=0 from=15.5 to=18.5
let err = abs(cross_s1_17_lsb - 17)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s1_33_lsb = 999
meas dc cross_s1_33_lsb when d1=0 from=31.5 to=34.5
let err = abs(cross_s1_33_lsb - 33)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s1_49_lsb = 999
meas dc cross_s1_49_lsb when d1=0 from=47.5 to=50.5
let err = abs(cross_s1_49_lsb - 49)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s2_2_lsb = 999
meas dc cross_s2_2_lsb when d2=0 from=0.5 to=3.5
let err = abs(cross_s2_2_lsb - 2)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s2_18_lsb = 999
meas dc cross_s2_18_lsb when d2=0 from=16.5 to=19.5
let err = abs(cross_s2_18_lsb - 18)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s2_34_lsb = 999
meas dc cross_s2_34_lsb when d2=0 from=32.5 to=35.5
let err = abs(cross_s2_34_lsb - 34)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s2_50_lsb = 999
meas dc cross_s2_50_lsb when d2=0 from=48.5 to=51.5
let err = abs(cross_s2_50_lsb - 50)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s3_3_lsb = 999
meas dc cross_s3_3_lsb when d3=0 from=1.5 to=4.5
let err = abs(cross_s3_3_lsb - 3)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s3_19_lsb = 999
meas dc cross_s3_19_lsb when d3=0 from=17.5 to=20.5
let err = abs(cross_s3_19_lsb - 19)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s3_35_lsb = 999
meas dc cross_s3_35_lsb when d3=0 from=33.5 to=36.5
let err = abs(cross_s3_35_lsb - 35)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s3_51_lsb = 999
meas dc cross_s3_51_lsb when d3=0 from=49.5 to=52.5
let err = abs(cross_s3_51_lsb - 51)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s4_4_lsb = 999
meas dc cross_s4_4_lsb when d4=0 from=2.5 to=5.5
let err = abs(cross_s4_4_lsb - 4)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s4_20_lsb = 999
meas dc cross_s4_20_lsb when d4=0 from=18.5 to=21.5
let err = abs(cross_s4_20_lsb - 20)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s4_36_lsb = 999
meas dc cross_s4_36_lsb when d4=0 from=34.5 to=37.5
let err = abs(cross_s4_36_lsb - 36)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s4_52_lsb = 999
meas dc cross_s4_52_lsb when d4=0 from=50.5 to=53.5
let err = abs(cross_s4_52_lsb - 52)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s5_5_lsb = 999
meas dc cross_s5_5_lsb when d5=0 from=3.5 to=6.5
let err = abs(cross_s5_5_lsb - 5)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s5_21_lsb = 999
meas dc cross_s5_21_lsb when d5=0 from=19.5 to=22.5
let err = abs(cross_s5_21_lsb - 21)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s5_37_lsb = 999
meas dc cross_s5_37_lsb when d5=0 from=35.5 to=38.5
let err = abs(cross_s5_37_lsb - 37)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s5_53_lsb = 999
meas dc cross_s5_53_lsb when d5=0 from=51.5 to=54.5
let err = abs(cross_s5_53_lsb - 53)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s6_6_lsb = 999
meas dc cross_s6_6_lsb when d6=0 from=4.5 to=7.5
let err = abs(cross_s6_6_lsb - 6)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s6_22_lsb = 999
meas dc cross_s6_22_lsb when d6=0 from=20.5 to=23.5
let err = abs(cross_s6_22_lsb - 22)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s6_38_lsb = 999
meas dc cross_s6_38_lsb when d6=0 from=36.5 to=39.5
let err = abs(cross_s6_38_lsb - 38)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s6_54_lsb = 999
meas dc cross_s6_54_lsb when d6=0 from=52.5 to=55.5
let err = abs(cross_s6_54_lsb - 54)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s7_7_lsb = 999
meas dc cross_s7_7_lsb when d7=0 from=5.5 to=8.5
let err = abs(cross_s7_7_lsb - 7)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s7_23_lsb = 999
meas dc cross_s7_23_lsb when d7=0 from=21.5 to=24.5
let err = abs(cross_s7_23_lsb - 23)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s7_39_lsb = 999
meas dc cross_s7_39_lsb when d7=0 from=37.5 to=40.5
let err = abs(cross_s7_39_lsb - 39)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s7_55_lsb = 999
meas dc cross_s7_55_lsb when d7=0 from=53.5 to=56.5
let err = abs(cross_s7_55_lsb - 55)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s8_8_lsb = 999
meas dc cross_s8_8_lsb when d8=0 from=6.5 to=9.5
let err = abs(cross_s8_8_lsb - 8)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s8_24_lsb = 999
meas dc cross_s8_24_lsb when d8=0 from=22.5 to=25.5
let err = abs(cross_s8_24_lsb - 24)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s8_40_lsb = 999
meas dc cross_s8_40_lsb when d8=0 from=38.5 to=41.5
let err = abs(cross_s8_40_lsb - 40)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s8_56_lsb = 999
meas dc cross_s8_56_lsb when d8=0 from=54.5 to=57.5
let err = abs(cross_s8_56_lsb - 56)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s9_9_lsb = 999
meas dc cross_s9_9_lsb when d9=0 from=7.5 to=10.5
let err = abs(cross_s9_9_lsb - 9)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s9_25_lsb = 999
meas dc cross_s9_25_lsb when d9=0 from=23.5 to=26.5
let err = abs(cross_s9_25_lsb - 25)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s9_41_lsb = 999
meas dc cross_s9_41_lsb when d9=0 from=39.5 to=42.5
let err = abs(cross_s9_41_lsb - 41)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s9_57_lsb = 999
meas dc cross_s9_57_lsb when d9=0 from=55.5 to=58.5
let err = abs(cross_s9_57_lsb - 57)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s10_10_lsb = 999
meas dc cross_s10_10_lsb when d10=0 from=8.5 to=11.5
let err = abs(cross_s10_10_lsb - 10)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s10_26_lsb = 999
meas dc cross_s10_26_lsb when d10=0 from=24.5 to=27.5
let err = abs(cross_s10_26_lsb - 26)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s10_42_lsb = 999
meas dc cross_s10_42_lsb when d10=0 from=40.5 to=43.5
let err = abs(cross_s10_42_lsb - 42)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s10_58_lsb = 999
meas dc cross_s10_58_lsb when d10=0 from=56.5 to=59.5
let err = abs(cross_s10_58_lsb - 58)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s11_11_lsb = 999
meas dc cross_s11_11_lsb when d11=0 from=9.5 to=12.5
let err = abs(cross_s11_11_lsb - 11)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s11_27_lsb = 999
meas dc cross_s11_27_lsb when d11=0 from=25.5 to=28.5
let err = abs(cross_s11_27_lsb - 27)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s11_43_lsb = 999
meas dc cross_s11_43_lsb when d11=0 from=41.5 to=44.5
let err = abs(cross_s11_43_lsb - 43)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s11_59_lsb = 999
meas dc cross_s11_59_lsb when d11=0 from=57.5 to=60.5
let err = abs(cross_s11_59_lsb - 59)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s12_12_lsb = 999
meas dc cross_s12_12_lsb when d12=0 from=10.5 to=13.5
let err = abs(cross_s12_12_lsb - 12)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s12_28_lsb = 999
meas dc cross_s12_28_lsb when d12=0 from=26.5 to=29.5
let err = abs(cross_s12_28_lsb - 28)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s12_44_lsb = 999
meas dc cross_s12_44_lsb when d12=0 from=42.5 to=45.5
let err = abs(cross_s12_44_lsb - 44)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s12_60_lsb = 999
meas dc cross_s12_60_lsb when d12=0 from=58.5 to=61.5
let err = abs(cross_s12_60_lsb - 60)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s13_13_lsb = 999
meas dc cross_s13_13_lsb when d13=0 from=11.5 to=14.5
let err = abs(cross_s13_13_lsb - 13)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s13_29_lsb = 999
meas dc cross_s13_29_lsb when d13=0 from=27.5 to=30.5
let err = abs(cross_s13_29_lsb - 29)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s13_45_lsb = 999
meas dc cross_s13_45_lsb when d13=0 from=43.5 to=46.5
let err = abs(cross_s13_45_lsb - 45)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s13_61_lsb = 999
meas dc cross_s13_61_lsb when d13=0 from=59.5 to=62.5
let err = abs(cross_s13_61_lsb - 61)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s14_14_lsb = 999
meas dc cross_s14_14_lsb when d14=0 from=12.5 to=15.5
let err = abs(cross_s14_14_lsb - 14)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s14_30_lsb = 999
meas dc cross_s14_30_lsb when d14=0 from=28.5 to=31.5
let err = abs(cross_s14_30_lsb - 30)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s14_46_lsb = 999
meas dc cross_s14_46_lsb when d14=0 from=44.5 to=47.5
let err = abs(cross_s14_46_lsb - 46)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s14_62_lsb = 999
meas dc cross_s14_62_lsb when d14=0 from=60.5 to=63.5
let err = abs(cross_s14_62_lsb - 62)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s15_15_lsb = 999
meas dc cross_s15_15_lsb when d15=0 from=13.5 to=16.5
let err = abs(cross_s15_15_lsb - 15)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s15_31_lsb = 999
meas dc cross_s15_31_lsb when d15=0 from=29.5 to=32.5
let err = abs(cross_s15_31_lsb - 31)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s15_47_lsb = 999
meas dc cross_s15_47_lsb when d15=0 from=45.5 to=48.5
let err = abs(cross_s15_47_lsb - 47)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let cross_s15_63_lsb = 999
meas dc cross_s15_63_lsb when d15=0 from=61.5 to=64.5
let err = abs(cross_s15_63_lsb - 63)
if err > errmax
  let errmax = err
end
let errsum = errsum + err * err
let errrms = sqrt(errsum / 63)
let scm = (v(s0p) + v(s0n)) / 2
meas dc out_cm_v find scm at=32
let s0_lo_v = 0
let s0_hi_v = 0
meas dc s0_lo_v find d0 at=47.45
meas dc s0_hi_v find d0 at=47.55
let slope = abs(s0_hi_v - s0_lo_v) / 0.1
let tol = 0.05 * slope
set tolerance = "$&tol"
echo "crossing_error_max_lsb = $&errmax"
echo "crossing_error_rms_lsb = $&errrms"
let slope_mv = slope * 1000
echo "s0_slope_mv_per_lsb = $&slope_mv"

* BANDWIDTH AT X = 32
alter vx dc = 32
ac dec 40 1meg 10g
let gain = abs(v(s0p) - v(s0n))
let gain_dc = 0
let f3db_hz = 0
let bank_gain_dc = 0
let bank_f3db_hz = 0
meas ac gain_dc find gain at=1meg
let gain_3db = gain_dc / sqrt(2)
meas ac f3db_hz when gain=gain_3db fall=1
let f3db_mhz = f3db_hz / 1e6
let bank_gain = gain / abs(v(p8p) - v(p8n))
meas ac bank_gain_dc find bank_gain at=1meg
let bank_gain_3db = bank_gain_dc / sqrt(2)
meas ac bank_f3db_hz when bank_gain=bank_gain_3db fall=1
let bank_f3db_mhz = bank_f3db_hz / 1e6
echo "f3db_mhz = $&f3db_mhz"
echo "bank_f3db_mhz = $&bank_f3db_mhz"

* FOLD STEP 31.5 TO 47.5
* Settling runs from the middle of the x edge until S0 stays within 0.05 LSB of its final value,
* 0.05 LSB being taken from the S0 slope at its x = 48 crossing.
tran 5p 12n
let s0 = v(s0p) - v(s0n)
let s0_final_v = 0
let t_settle_s = 12n
meas tran s0_final_v avg s0 from=11n to=12n
let s0_error = abs(s0 - s0_final_v) - $tolerance
meas tran t_settle_s when s0_error=0 cross=last
let settle_ns = (t_settle_s - 1.05n) * 1e9
echo "settle_ns = $&settle_ns"
.endc

.end
