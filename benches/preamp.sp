preamp gain at the 17 crossings and tail headroom, ladder at mid trim
.include chain.inc

* MID TRIM AND SOURCE IMPEDANCE
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 trim_high 1k
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* INPUT
* The difference is swept as one source and split about 0.9 V. The folder bank is the
* load of every preamp; the coarse comparators add a few fF of gate and are left out.
vcm cm 0 0.9
vdiff diff 0 0
einp vinp_src cm diff 0 0.5
einn vinn_src cm diff 0 -0.5

.control
set num_threads=1

* SWEEP
* x from -2 to 66 LSB in 1/2 LSB steps
dc vdiff -0.53125 0.53125 0.0078125
let out0 = v(p0p) - v(p0n)
let slope0 = deriv(out0)
let gain0 = 0
meas dc gain0 find slope0 when out0=0
let out1 = v(p1p) - v(p1n)
let slope1 = deriv(out1)
let gain1 = 0
meas dc gain1 find slope1 when out1=0
let out2 = v(p2p) - v(p2n)
let slope2 = deriv(out2)
let gain2 = 0
meas dc gain2 find slope2 when out2=0
let out3 = v(p3p) - v(p3n)
let slope3 = deriv(out3)
let gain3 = 0
meas dc gain3 find slope3 when out3=0
let out4 = v(p4p) - v(p4n)
let slope4 = deriv(out4)
let gain4 = 0
meas dc gain4 find slope4 when out4=0
let out5 = v(p5p) - v(p5n)
let slope5 = deriv(out5)
let gain5 = 0
meas dc gain5 find slope5 when out5=0
let out6 = v(p6p) - v(p6n)
let slope6 = deriv(out6)
let gain6 = 0
meas dc gain6 find slope6 when out6=0
let out7 = v(p7p) - v(p7n)
let slope7 = deriv(out7)
let gain7 = 0
meas dc gain7 find slope7 when out7=0
let out8 = v(p8p) - v(p8n)
let slope8 = deriv(out8)
let gain8 = 0
meas dc gain8 find slope8 when out8=0
let out9 = v(p9p) - v(p9n)
let slope9 = deriv(out9)
let gain9 = 0
meas dc gain9 find slope9 when out9=0
let out10 = v(p10p) - v(p10n)
let slope10 = deriv(out10)
let gain10 = 0
meas dc gain10 find slope10 when out10=0
let out11 = v(p11p) - v(p11n)
let slope11 = deriv(out11)
let gain11 = 0
meas dc gain11 find slope11 when out11=0
let out12 = v(p12p) - v(p12n)
let slope12 = deriv(out12)
let gain12 = 0
meas dc gain12 find slope12 when out12=0
let out13 = v(p13p) - v(p13n)
let slope13 = deriv(out13)
let gain13 = 0
meas dc gain13 find slope13 when out13=0
let out14 = v(p14p) - v(p14n)
let slope14 = deriv(out14)
let gain14 = 0
meas dc gain14 find slope14 when out14=0
let out15 = v(p15p) - v(p15n)
let slope15 = deriv(out15)
let gain15 = 0
meas dc gain15 find slope15 when out15=0
let out16 = v(p16p) - v(p16n)
let slope16 = deriv(out16)
let gain16 = 0
meas dc gain16 find slope16 when out16=0
let gains = vector(17)
let gains[0] = gain0
let gains[1] = gain1
let gains[2] = gain2
let gains[3] = gain3
let gains[4] = gain4
let gains[5] = gain5
let gains[6] = gain6
let gains[7] = gain7
let gains[8] = gain8
let gains[9] = gain9
let gains[10] = gain10
let gains[11] = gain11
let gains[12] = gain12
let gains[13] = gain13
let gains[14] = gain14
let gains[15] = gain15
let gains[16] = gain16
let gain_min = vecmin(gains)
let gain_max = vecmax(gains)

* HEADROOM AT BOTH ENDS
* Each operating point opens its own plot, so the margins are collected as op1 and op2.
alter vdiff dc = -0.5
op
let tail_margin = 1
let input_margin = 1
let tail_margin = min(tail_margin, v(xdummy_low1.tail_a) - @m.xdummy_low1.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xdummy_low1.tail_b) - @m.xdummy_low1.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xdummy_low1.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low1_n) - v(xdummy_low1.tail_a) - @m.xdummy_low1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low1.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low1_p) - v(xdummy_low1.tail_a) - @m.xdummy_low1.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low1.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low1_p) - v(xdummy_low1.tail_b) - @m.xdummy_low1.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low1.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low1_n) - v(xdummy_low1.tail_b) - @m.xdummy_low1.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xdummy_low0.tail_a) - @m.xdummy_low0.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xdummy_low0.tail_b) - @m.xdummy_low0.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xdummy_low0.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low0_n) - v(xdummy_low0.tail_a) - @m.xdummy_low0.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low0.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low0_p) - v(xdummy_low0.tail_a) - @m.xdummy_low0.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low0.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low0_p) - v(xdummy_low0.tail_b) - @m.xdummy_low0.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low0.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low0_n) - v(xdummy_low0.tail_b) - @m.xdummy_low0.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre0.tail_a) - @m.xpre0.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre0.tail_b) - @m.xpre0.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre0.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p0n) - v(xpre0.tail_a) - @m.xpre0.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre0.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p0p) - v(xpre0.tail_a) - @m.xpre0.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre0.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p0p) - v(xpre0.tail_b) - @m.xpre0.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre0.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p0n) - v(xpre0.tail_b) - @m.xpre0.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre1.tail_a) - @m.xpre1.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre1.tail_b) - @m.xpre1.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre1.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p1n) - v(xpre1.tail_a) - @m.xpre1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre1.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p1p) - v(xpre1.tail_a) - @m.xpre1.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre1.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p1p) - v(xpre1.tail_b) - @m.xpre1.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre1.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p1n) - v(xpre1.tail_b) - @m.xpre1.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre2.tail_a) - @m.xpre2.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre2.tail_b) - @m.xpre2.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre2.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p2n) - v(xpre2.tail_a) - @m.xpre2.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre2.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p2p) - v(xpre2.tail_a) - @m.xpre2.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre2.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p2p) - v(xpre2.tail_b) - @m.xpre2.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre2.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p2n) - v(xpre2.tail_b) - @m.xpre2.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre3.tail_a) - @m.xpre3.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre3.tail_b) - @m.xpre3.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre3.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p3n) - v(xpre3.tail_a) - @m.xpre3.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre3.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p3p) - v(xpre3.tail_a) - @m.xpre3.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre3.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p3p) - v(xpre3.tail_b) - @m.xpre3.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre3.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p3n) - v(xpre3.tail_b) - @m.xpre3.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre4.tail_a) - @m.xpre4.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre4.tail_b) - @m.xpre4.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre4.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p4n) - v(xpre4.tail_a) - @m.xpre4.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre4.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p4p) - v(xpre4.tail_a) - @m.xpre4.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre4.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p4p) - v(xpre4.tail_b) - @m.xpre4.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre4.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p4n) - v(xpre4.tail_b) - @m.xpre4.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre5.tail_a) - @m.xpre5.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre5.tail_b) - @m.xpre5.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre5.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p5n) - v(xpre5.tail_a) - @m.xpre5.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre5.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p5p) - v(xpre5.tail_a) - @m.xpre5.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre5.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p5p) - v(xpre5.tail_b) - @m.xpre5.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre5.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p5n) - v(xpre5.tail_b) - @m.xpre5.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre6.tail_a) - @m.xpre6.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre6.tail_b) - @m.xpre6.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre6.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p6n) - v(xpre6.tail_a) - @m.xpre6.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre6.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p6p) - v(xpre6.tail_a) - @m.xpre6.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre6.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p6p) - v(xpre6.tail_b) - @m.xpre6.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre6.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p6n) - v(xpre6.tail_b) - @m.xpre6.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre7.tail_a) - @m.xpre7.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre7.tail_b) - @m.xpre7.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre7.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p7n) - v(xpre7.tail_a) - @m.xpre7.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre7.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p7p) - v(xpre7.tail_a) - @m.xpre7.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre7.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p7p) - v(xpre7.tail_b) - @m.xpre7.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre7.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p7n) - v(xpre7.tail_b) - @m.xpre7.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre8.tail_a) - @m.xpre8.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre8.tail_b) - @m.xpre8.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre8.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p8n) - v(xpre8.tail_a) - @m.xpre8.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre8.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p8p) - v(xpre8.tail_a) - @m.xpre8.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre8.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p8p) - v(xpre8.tail_b) - @m.xpre8.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre8.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p8n) - v(xpre8.tail_b) - @m.xpre8.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre9.tail_a) - @m.xpre9.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre9.tail_b) - @m.xpre9.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre9.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p9n) - v(xpre9.tail_a) - @m.xpre9.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre9.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p9p) - v(xpre9.tail_a) - @m.xpre9.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre9.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p9p) - v(xpre9.tail_b) - @m.xpre9.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre9.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p9n) - v(xpre9.tail_b) - @m.xpre9.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre10.tail_a) - @m.xpre10.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre10.tail_b) - @m.xpre10.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre10.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p10n) - v(xpre10.tail_a) - @m.xpre10.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre10.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p10p) - v(xpre10.tail_a) - @m.xpre10.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre10.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p10p) - v(xpre10.tail_b) - @m.xpre10.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre10.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p10n) - v(xpre10.tail_b) - @m.xpre10.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre11.tail_a) - @m.xpre11.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre11.tail_b) - @m.xpre11.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre11.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p11n) - v(xpre11.tail_a) - @m.xpre11.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre11.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p11p) - v(xpre11.tail_a) - @m.xpre11.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre11.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p11p) - v(xpre11.tail_b) - @m.xpre11.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre11.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p11n) - v(xpre11.tail_b) - @m.xpre11.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre12.tail_a) - @m.xpre12.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre12.tail_b) - @m.xpre12.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre12.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p12n) - v(xpre12.tail_a) - @m.xpre12.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre12.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p12p) - v(xpre12.tail_a) - @m.xpre12.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre12.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p12p) - v(xpre12.tail_b) - @m.xpre12.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre12.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p12n) - v(xpre12.tail_b) - @m.xpre12.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre13.tail_a) - @m.xpre13.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre13.tail_b) - @m.xpre13.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre13.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p13n) - v(xpre13.tail_a) - @m.xpre13.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre13.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p13p) - v(xpre13.tail_a) - @m.xpre13.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre13.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p13p) - v(xpre13.tail_b) - @m.xpre13.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre13.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p13n) - v(xpre13.tail_b) - @m.xpre13.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre14.tail_a) - @m.xpre14.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre14.tail_b) - @m.xpre14.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre14.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p14n) - v(xpre14.tail_a) - @m.xpre14.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre14.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p14p) - v(xpre14.tail_a) - @m.xpre14.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre14.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p14p) - v(xpre14.tail_b) - @m.xpre14.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre14.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p14n) - v(xpre14.tail_b) - @m.xpre14.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre15.tail_a) - @m.xpre15.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre15.tail_b) - @m.xpre15.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre15.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p15n) - v(xpre15.tail_a) - @m.xpre15.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre15.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p15p) - v(xpre15.tail_a) - @m.xpre15.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre15.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p15p) - v(xpre15.tail_b) - @m.xpre15.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre15.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p15n) - v(xpre15.tail_b) - @m.xpre15.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre16.tail_a) - @m.xpre16.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre16.tail_b) - @m.xpre16.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre16.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p16n) - v(xpre16.tail_a) - @m.xpre16.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre16.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p16p) - v(xpre16.tail_a) - @m.xpre16.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre16.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p16p) - v(xpre16.tail_b) - @m.xpre16.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre16.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p16n) - v(xpre16.tail_b) - @m.xpre16.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xdummy_high0.tail_a) - @m.xdummy_high0.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xdummy_high0.tail_b) - @m.xdummy_high0.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xdummy_high0.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high0_n) - v(xdummy_high0.tail_a) - @m.xdummy_high0.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high0.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high0_p) - v(xdummy_high0.tail_a) - @m.xdummy_high0.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high0.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high0_p) - v(xdummy_high0.tail_b) - @m.xdummy_high0.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high0.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high0_n) - v(xdummy_high0.tail_b) - @m.xdummy_high0.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xdummy_high1.tail_a) - @m.xdummy_high1.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xdummy_high1.tail_b) - @m.xdummy_high1.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xdummy_high1.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high1_n) - v(xdummy_high1.tail_a) - @m.xdummy_high1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high1.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high1_p) - v(xdummy_high1.tail_a) - @m.xdummy_high1.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high1.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high1_p) - v(xdummy_high1.tail_b) - @m.xdummy_high1.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high1.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high1_n) - v(xdummy_high1.tail_b) - @m.xdummy_high1.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
alter vdiff dc = 0.5
op
let tail_margin = 1
let input_margin = 1
let tail_margin = min(tail_margin, v(xdummy_low1.tail_a) - @m.xdummy_low1.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xdummy_low1.tail_b) - @m.xdummy_low1.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xdummy_low1.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low1_n) - v(xdummy_low1.tail_a) - @m.xdummy_low1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low1.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low1_p) - v(xdummy_low1.tail_a) - @m.xdummy_low1.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low1.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low1_p) - v(xdummy_low1.tail_b) - @m.xdummy_low1.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low1.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low1_n) - v(xdummy_low1.tail_b) - @m.xdummy_low1.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xdummy_low0.tail_a) - @m.xdummy_low0.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xdummy_low0.tail_b) - @m.xdummy_low0.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xdummy_low0.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low0_n) - v(xdummy_low0.tail_a) - @m.xdummy_low0.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low0.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low0_p) - v(xdummy_low0.tail_a) - @m.xdummy_low0.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low0.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low0_p) - v(xdummy_low0.tail_b) - @m.xdummy_low0.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_low0.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_low0_n) - v(xdummy_low0.tail_b) - @m.xdummy_low0.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre0.tail_a) - @m.xpre0.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre0.tail_b) - @m.xpre0.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre0.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p0n) - v(xpre0.tail_a) - @m.xpre0.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre0.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p0p) - v(xpre0.tail_a) - @m.xpre0.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre0.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p0p) - v(xpre0.tail_b) - @m.xpre0.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre0.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p0n) - v(xpre0.tail_b) - @m.xpre0.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre1.tail_a) - @m.xpre1.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre1.tail_b) - @m.xpre1.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre1.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p1n) - v(xpre1.tail_a) - @m.xpre1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre1.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p1p) - v(xpre1.tail_a) - @m.xpre1.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre1.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p1p) - v(xpre1.tail_b) - @m.xpre1.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre1.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p1n) - v(xpre1.tail_b) - @m.xpre1.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre2.tail_a) - @m.xpre2.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre2.tail_b) - @m.xpre2.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre2.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p2n) - v(xpre2.tail_a) - @m.xpre2.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre2.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p2p) - v(xpre2.tail_a) - @m.xpre2.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre2.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p2p) - v(xpre2.tail_b) - @m.xpre2.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre2.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p2n) - v(xpre2.tail_b) - @m.xpre2.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre3.tail_a) - @m.xpre3.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre3.tail_b) - @m.xpre3.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre3.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p3n) - v(xpre3.tail_a) - @m.xpre3.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre3.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p3p) - v(xpre3.tail_a) - @m.xpre3.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre3.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p3p) - v(xpre3.tail_b) - @m.xpre3.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre3.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p3n) - v(xpre3.tail_b) - @m.xpre3.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre4.tail_a) - @m.xpre4.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre4.tail_b) - @m.xpre4.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre4.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p4n) - v(xpre4.tail_a) - @m.xpre4.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre4.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p4p) - v(xpre4.tail_a) - @m.xpre4.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre4.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p4p) - v(xpre4.tail_b) - @m.xpre4.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre4.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p4n) - v(xpre4.tail_b) - @m.xpre4.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre5.tail_a) - @m.xpre5.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre5.tail_b) - @m.xpre5.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre5.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p5n) - v(xpre5.tail_a) - @m.xpre5.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre5.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p5p) - v(xpre5.tail_a) - @m.xpre5.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre5.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p5p) - v(xpre5.tail_b) - @m.xpre5.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre5.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p5n) - v(xpre5.tail_b) - @m.xpre5.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre6.tail_a) - @m.xpre6.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre6.tail_b) - @m.xpre6.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre6.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p6n) - v(xpre6.tail_a) - @m.xpre6.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre6.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p6p) - v(xpre6.tail_a) - @m.xpre6.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre6.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p6p) - v(xpre6.tail_b) - @m.xpre6.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre6.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p6n) - v(xpre6.tail_b) - @m.xpre6.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre7.tail_a) - @m.xpre7.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre7.tail_b) - @m.xpre7.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre7.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p7n) - v(xpre7.tail_a) - @m.xpre7.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre7.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p7p) - v(xpre7.tail_a) - @m.xpre7.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre7.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p7p) - v(xpre7.tail_b) - @m.xpre7.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre7.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p7n) - v(xpre7.tail_b) - @m.xpre7.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre8.tail_a) - @m.xpre8.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre8.tail_b) - @m.xpre8.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre8.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p8n) - v(xpre8.tail_a) - @m.xpre8.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre8.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p8p) - v(xpre8.tail_a) - @m.xpre8.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre8.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p8p) - v(xpre8.tail_b) - @m.xpre8.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre8.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p8n) - v(xpre8.tail_b) - @m.xpre8.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre9.tail_a) - @m.xpre9.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre9.tail_b) - @m.xpre9.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre9.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p9n) - v(xpre9.tail_a) - @m.xpre9.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre9.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p9p) - v(xpre9.tail_a) - @m.xpre9.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre9.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p9p) - v(xpre9.tail_b) - @m.xpre9.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre9.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p9n) - v(xpre9.tail_b) - @m.xpre9.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre10.tail_a) - @m.xpre10.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre10.tail_b) - @m.xpre10.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre10.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p10n) - v(xpre10.tail_a) - @m.xpre10.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre10.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p10p) - v(xpre10.tail_a) - @m.xpre10.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre10.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p10p) - v(xpre10.tail_b) - @m.xpre10.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre10.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p10n) - v(xpre10.tail_b) - @m.xpre10.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre11.tail_a) - @m.xpre11.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre11.tail_b) - @m.xpre11.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre11.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p11n) - v(xpre11.tail_a) - @m.xpre11.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre11.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p11p) - v(xpre11.tail_a) - @m.xpre11.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre11.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p11p) - v(xpre11.tail_b) - @m.xpre11.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre11.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p11n) - v(xpre11.tail_b) - @m.xpre11.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre12.tail_a) - @m.xpre12.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre12.tail_b) - @m.xpre12.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre12.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p12n) - v(xpre12.tail_a) - @m.xpre12.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre12.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p12p) - v(xpre12.tail_a) - @m.xpre12.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre12.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p12p) - v(xpre12.tail_b) - @m.xpre12.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre12.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p12n) - v(xpre12.tail_b) - @m.xpre12.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre13.tail_a) - @m.xpre13.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre13.tail_b) - @m.xpre13.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre13.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p13n) - v(xpre13.tail_a) - @m.xpre13.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre13.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p13p) - v(xpre13.tail_a) - @m.xpre13.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre13.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p13p) - v(xpre13.tail_b) - @m.xpre13.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre13.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p13n) - v(xpre13.tail_b) - @m.xpre13.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre14.tail_a) - @m.xpre14.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre14.tail_b) - @m.xpre14.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre14.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p14n) - v(xpre14.tail_a) - @m.xpre14.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre14.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p14p) - v(xpre14.tail_a) - @m.xpre14.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre14.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p14p) - v(xpre14.tail_b) - @m.xpre14.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre14.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p14n) - v(xpre14.tail_b) - @m.xpre14.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre15.tail_a) - @m.xpre15.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre15.tail_b) - @m.xpre15.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre15.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p15n) - v(xpre15.tail_a) - @m.xpre15.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre15.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p15p) - v(xpre15.tail_a) - @m.xpre15.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre15.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p15p) - v(xpre15.tail_b) - @m.xpre15.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre15.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p15n) - v(xpre15.tail_b) - @m.xpre15.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xpre16.tail_a) - @m.xpre16.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xpre16.tail_b) - @m.xpre16.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xpre16.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p16n) - v(xpre16.tail_a) - @m.xpre16.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre16.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p16p) - v(xpre16.tail_a) - @m.xpre16.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre16.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p16p) - v(xpre16.tail_b) - @m.xpre16.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xpre16.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(p16n) - v(xpre16.tail_b) - @m.xpre16.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xdummy_high0.tail_a) - @m.xdummy_high0.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xdummy_high0.tail_b) - @m.xdummy_high0.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xdummy_high0.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high0_n) - v(xdummy_high0.tail_a) - @m.xdummy_high0.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high0.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high0_p) - v(xdummy_high0.tail_a) - @m.xdummy_high0.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high0.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high0_p) - v(xdummy_high0.tail_b) - @m.xdummy_high0.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high0.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high0_n) - v(xdummy_high0.tail_b) - @m.xdummy_high0.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin = min(tail_margin, v(xdummy_high1.tail_a) - @m.xdummy_high1.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
let tail_margin = min(tail_margin, v(xdummy_high1.tail_b) - @m.xdummy_high1.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
if @m.xdummy_high1.xinp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high1_n) - v(xdummy_high1.tail_a) - @m.xdummy_high1.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high1.xrefp.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high1_p) - v(xdummy_high1.tail_a) - @m.xdummy_high1.xrefp.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high1.xinn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high1_p) - v(xdummy_high1.tail_b) - @m.xdummy_high1.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
if @m.xdummy_high1.xrefn.msky130_fd_pr__nfet_01v8_lvt[id] > 2.5e-6
  let input_margin = min(input_margin, v(dummy_high1_n) - v(xdummy_high1.tail_b) - @m.xdummy_high1.xrefn.msky130_fd_pr__nfet_01v8_lvt[vdsat])
end
let tail_margin_mv = 1000 * min(op1.tail_margin, op2.tail_margin)
let input_margin_mv = 1000 * min(op1.input_margin, op2.input_margin)
let gain_min = dc1.gain_min
let gain_max = dc1.gain_max

echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"
echo "tail_margin_mv = $&tail_margin_mv"
echo "input_margin_mv = $&input_margin_mv"
.endc
.end
