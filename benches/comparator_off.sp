fine comparator and clock_gen supply current with EN low, preamp bias recovery after EN rises
.include ../spice/comparator.spice
.include ../spice/clock_gen.spice

.param clk_level=0 en_rise=100n

* Each block has its own supply, so its current is read alone.
vdd_cmp vdd_cmp 0 {vdd}
vdd_clk vdd_clk 0 {vdd}
vss vss 0 0

* ENABLE
ven en_src 0 pwl(0 0 {en_rise} 0 {en_rise + 150p} {vdd})
ren en_src en 50

* CLOCK
* Stopped at clk_level.
vclk clk_src 0 {clk_level}
rclk clk_src clk 50
xclock vdd_clk vss clk en phi phib clkcmp clock_gen
cw_clkcmp clkcmp vss 50f   $ 500 um along the comparator row
cw_phi phi vss 30f
cw_phib phib vss 30f

* COMPARATOR
* Inputs at the ring's low common mode, from about 2 kOhm.
vcmp cmp_src 0 {vdd - 0.8}
vcmn cmn_src 0 {vdd - 0.8}
rinp cmp_src inp 2k
rinn cmn_src inn 2k
xcmp vdd_cmp vss inp inn clkcmp en outp outn comparator
cw_outp outp vss 20f   $ 200 um to the back end
cw_outn outn vss 20f

* With CLKCMP high and the preamp off both latch inputs sit at VDD, so the latch is started
* from a decided state rather than from its balance point.
.ic v(outp)=0 v(outn)={vdd} v(xcmp.latch_p)=0 v(xcmp.latch_n)={vdd}
.save v(en) v(clkcmp) v(phi) v(vdd_cmp) i(vdd_cmp) i(vdd_clk) v(xcmp.bias) v(xcmp.amp_p) v(xcmp.amp_n)

.control
set num_threads=1

* EN LOW, CLK LOW
tran 10p 6n
meas tran cmp_low avg i(vdd_cmp) from=4n to=6n
meas tran clk_low avg i(vdd_clk) from=4n to=6n
meas tran clkcmp_low find v(clkcmp) at=6n
meas tran phi_low find v(phi) at=6n
let cmp_off_clk_low_na = -1e9 * cmp_low
let clock_gen_off_clk_low_na = -1e9 * clk_low
let clkcmp_off_clk_low_v = clkcmp_low
let phi_off_clk_low_v = phi_low
set cmp_off_clk_low_na = "$&cmp_off_clk_low_na"
set clock_gen_off_clk_low_na = "$&clock_gen_off_clk_low_na"
set clkcmp_off_clk_low_v = "$&clkcmp_off_clk_low_v"
set phi_off_clk_low_v = "$&phi_off_clk_low_v"

* EN LOW, CLK HIGH
let level = v(vdd_cmp)[0]
alterparam clk_level = $&level
reset
tran 10p 6n
meas tran cmp_high avg i(vdd_cmp) from=4n to=6n
meas tran clk_high avg i(vdd_clk) from=4n to=6n
meas tran clkcmp_high find v(clkcmp) at=6n
meas tran phi_high find v(phi) at=6n
let cmp_off_clk_high_na = -1e9 * cmp_high
let clock_gen_off_clk_high_na = -1e9 * clk_high
let clkcmp_off_clk_high_v = clkcmp_high
let phi_off_clk_high_v = phi_high
set cmp_off_clk_high_na = "$&cmp_off_clk_high_na"
set clock_gen_off_clk_high_na = "$&clock_gen_off_clk_high_na"
set clkcmp_off_clk_high_v = "$&clkcmp_off_clk_high_v"
set phi_off_clk_high_v = "$&phi_off_clk_high_v"

* EN RISES AT 2 NS
* The tail current is read as the drop across the preamp loads. Settling ends where the
* drop last enters 1 % of its final value.
alterparam clk_level = 0
alterparam en_rise = 2n
reset
tran 10p 60n
let half = v(vdd_cmp)[0] / 2
let drop = 2 * v(vdd_cmp) - v(xcmp.amp_p) - v(xcmp.amp_n)
meas tran t_en when v(en)=$&half rise=1
meas tran drop_final find drop at=60n
meas tran drop_peak max drop from=2n to=60n
meas tran bias_final find v(xcmp.bias) at=60n
let level_low = 0.99 * drop_final
let level_high = 1.01 * drop_final
meas tran t_low when drop=$&level_low cross=last
let t_settle = t_low
if drop_peak > level_high
  meas tran t_high when drop=$&level_high cross=last
  if t_high > t_settle
    let t_settle = t_high
  end
end
let bias_settle_ns = 1e9 * (t_settle - t_en)
let bias_on_v = bias_final

echo "cmp_off_clk_low_na = $cmp_off_clk_low_na"
echo "cmp_off_clk_high_na = $cmp_off_clk_high_na"
echo "clock_gen_off_clk_low_na = $clock_gen_off_clk_low_na"
echo "clock_gen_off_clk_high_na = $clock_gen_off_clk_high_na"
echo "clkcmp_off_clk_low_v = $clkcmp_off_clk_low_v"
echo "clkcmp_off_clk_high_v = $clkcmp_off_clk_high_v"
echo "phi_off_clk_low_v = $phi_off_clk_low_v"
echo "phi_off_clk_high_v = $phi_off_clk_high_v"
echo "bias_settle_ns = $&bias_settle_ns"
echo "bias_on_v = $&bias_on_v"
.endc

.end
