track_hold hold gain error, full-scale settling and droop
.include ../spice/track_hold.spice
.include ../spice/clock_gen.spice
.include ../spice/comparator.spice
.include ../spice/coarse_comparator.spice

* STATIC CHAIN
* The 21 preamp inputs and their tails load the hold nodes vinp and vinn.
.include chain.inc
vss vss 0 0
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 trim_high 1k

* COMPARATORS
* The converter's 16 fine and 6 coarse comparators load CLKCMP and kick back into the
* fine signals and preamp outputs, which reach the hold nodes through the preamps.
xfine0 vdd vss s0p s0n clkcmp vdd fine0 fine0_n comparator
xfine1 vdd vss s1p s1n clkcmp vdd fine1 fine1_n comparator
xfine2 vdd vss s2p s2n clkcmp vdd fine2 fine2_n comparator
xfine3 vdd vss s3p s3n clkcmp vdd fine3 fine3_n comparator
xfine4 vdd vss s4p s4n clkcmp vdd fine4 fine4_n comparator
xfine5 vdd vss s5p s5n clkcmp vdd fine5 fine5_n comparator
xfine6 vdd vss s6p s6n clkcmp vdd fine6 fine6_n comparator
xfine7 vdd vss s7p s7n clkcmp vdd fine7 fine7_n comparator
xfine8 vdd vss s8p s8n clkcmp vdd fine8 fine8_n comparator
xfine9 vdd vss s9p s9n clkcmp vdd fine9 fine9_n comparator
xfine10 vdd vss s10p s10n clkcmp vdd fine10 fine10_n comparator
xfine11 vdd vss s11p s11n clkcmp vdd fine11 fine11_n comparator
xfine12 vdd vss s12p s12n clkcmp vdd fine12 fine12_n comparator
xfine13 vdd vss s13p s13n clkcmp vdd fine13 fine13_n comparator
xfine14 vdd vss s14p s14n clkcmp vdd fine14 fine14_n comparator
xfine15 vdd vss s15p s15n clkcmp vdd fine15 fine15_n comparator
xcoarse0 vdd vss p0p p0n clkcmp coarse0 coarse0_n coarse_comparator
xcoarse1 vdd vss p2p p2n clkcmp coarse1 coarse1_n coarse_comparator
xcoarse2 vdd vss p6p p6n clkcmp coarse2 coarse2_n coarse_comparator
xcoarse3 vdd vss p10p p10n clkcmp coarse3 coarse3_n coarse_comparator
xcoarse4 vdd vss p14p p14n clkcmp coarse4 coarse4_n coarse_comparator
xcoarse5 vdd vss p16p p16n clkcmp coarse5 coarse5_n coarse_comparator

* BACK END INPUTS
cw_fine0 fine0 vss 10f
cw_fine1 fine1 vss 10f
cw_fine2 fine2 vss 10f
cw_fine3 fine3 vss 10f
cw_fine4 fine4 vss 10f
cw_fine5 fine5 vss 10f
cw_fine6 fine6 vss 10f
cw_fine7 fine7 vss 10f
cw_fine8 fine8 vss 10f
cw_fine9 fine9 vss 10f
cw_fine10 fine10 vss 10f
cw_fine11 fine11 vss 10f
cw_fine12 fine12 vss 10f
cw_fine13 fine13 vss 10f
cw_fine14 fine14 vss 10f
cw_fine15 fine15 vss 10f
cw_coarse0 coarse0 vss 10f
cw_coarse1 coarse1 vss 10f
cw_coarse2 coarse2 vss 10f
cw_coarse3 coarse3 vss 10f
cw_coarse4 coarse4 vss 10f
cw_coarse5 coarse5 vss 10f

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
xclock vdd vss clk vdd phi phib clkcmp clock_gen
cw_clkcmp clkcmp vss 50f   $ 500 um to 22 comparators
cw_phi phi vss 10f         $ 100 um to the switches
cw_phib phib vss 10f

* INPUT
* vd = -0.46 V, then +0.46 V from 1 ns after the sampling edge at 15 ns, as the converter's
* input steps come during hold. The first sample of the new level is taken at 25 ns.
vsrcp inp_src 0 pwl(0 0.67 16n 0.67 16.2n 1.13)
vsrcn inn_src 0 pwl(0 1.13 16n 1.13 16.2n 0.67)
rinp inp_src inp 50
rinn inn_src inn 50
xth vdd vss inp inn phi phib vinp vinn track_hold

* The held values are read to 0.1 mV. With the default reltol and 50 ps steps the gain error
* moved by 0.03 %, so reltol is 1e-4.
.options klu reltol=1e-4
.save v(vinp) v(vinn) v(clk) v(phi) v(clkcmp) v(vdd)

.control
set num_threads=1
tran 10p 40.5n 0 50p
let held = v(vinp) - v(vinn)
let half = v(vdd)[0] / 2

* HELD VALUES
* Read where the comparators latch, at the rising CLKCMP edges after 10, 30 and 40 ns. Droop
* runs from 1 ns after the sampling edge to the comparator edge.
meas tran t_low when v(clkcmp)=$&half rise=1 td=9n
meas tran t_first when v(clkcmp)=$&half rise=1 td=29n
meas tran t_high when v(clkcmp)=$&half rise=1 td=39n
meas tran held_low find held at=$&t_low
meas tran held_first find held at=$&t_first
meas tran held_high find held at=$&t_high
meas tran held_start find held at=36n

* SWITCH TIMING
meas tran t_open trig v(clk) val=$&half rise=1 td=34n targ v(phi) val=$&half fall=1 td=34n
meas tran t_close trig v(clk) val=$&half fall=1 td=29n targ v(phi) val=$&half rise=1 td=29n

* TIME CONSTANT
* From the tail of the step response, while the error falls from 10 % to 1 % of the step.
* The preamp tails kick the hold nodes at the start of the track phase, so the first
* nanosecond is not a single exponential.
meas tran t_track when v(phi)=$&half rise=1 td=19n
let level_ten = held_high - 0.1 * (held_high - held_low)
let level_one = held_high - 0.01 * (held_high - held_low)
meas tran t_ten when held=$&level_ten rise=1 td=$&t_track
meas tran t_one when held=$&level_one rise=1 td=$&t_track
let tau_ps = 1e12 * (t_one - t_ten) / ln(10)

let gain = (held_high - held_low) / 0.92
let gain_error_pct = 100 * (gain - 1)
let settle_lsb = abs(held_first - held_high) / 15.625m
let droop_lsb = abs(held_high - held_start) / 15.625m
let offset_lsb = (held_high + held_low) / 2 / 15.625m
let t_open_ps = 1e12 * t_open
let t_close_ps = 1e12 * t_close
echo "gain_error_pct = $&gain_error_pct"
echo "settle_lsb = $&settle_lsb"
echo "droop_lsb = $&droop_lsb"
echo "tau_ps = $&tau_ps"
echo "offset_lsb = $&offset_lsb"
echo "t_open_ps = $&t_open_ps"
echo "t_close_ps = $&t_close_ps"
.endc

.end
