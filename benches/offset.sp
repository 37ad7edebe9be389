fold_adc static chain zero crossings
.include chain.inc
.include direct_input.inc

* The comparators draw no DC current, so they are left out. Held in reset their tail
* nodes float, which costs gmin stepping at every point of the sweep.

* SLOW DIFFERENTIAL RAMP
* A ramp of 1 LSB/us replaces a DC sweep: under the simulator's HSPICE compatibility
* mode every DC point of this chain falls back to gmin stepping. The chain settles in
* a few ns, so the ramp lags it by less than 0.01 LSB.
vcm cm 0 0.9
vd d 0 pwl(0 -0.53125 68u 0.53125)
einp vinp_src cm d 0 0.5
einn vinn_src cm d 0 -0.5

.tran 10n 68u 0 20n
.save v(d) v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n) v(s7p) v(s7n)
+ v(s8p) v(s8n) v(s9p) v(s9n) v(s10p) v(s10n) v(s11p) v(s11n) v(s12p) v(s12n) v(s13p) v(s13n) v(s14p) v(s14n) v(s15p) v(s15n)
.control
set wr_singlescale
set wr_vecnames
run
let s0 = v(s0p) - v(s0n)
let s1 = v(s1p) - v(s1n)
let s2 = v(s2p) - v(s2n)
let s3 = v(s3p) - v(s3n)
let s4 = v(s4p) - v(s4n)
let s5 = v(s5p) - v(s5n)
let s6 = v(s6p) - v(s6n)
let s7 = v(s7p) - v(s7n)
let s8 = v(s8p) - v(s8n)
let s9 = v(s9p) - v(s9n)
let s10 = v(s10p) - v(s10n)
let s11 = v(s11p) - v(s11n)
let s12 = v(s12p) - v(s12n)
let s13 = v(s13p) - v(s13n)
let s14 = v(s14p) - v(s14n)
let s15 = v(s15p) - v(s15n)
wrdata crossings.txt v(d) s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
.endc
.end
