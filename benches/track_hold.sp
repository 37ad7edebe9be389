track_hold hold gain error, full-scale settling and droop
.include ../spice/track_hold.spice
.include ../spice/clock_gen.spice

* PREAMPS AS THE LOAD
* The track-and-hold drives the real static chain, whose 21 preamp inputs and their tail
* nodes load the hold nodes vinp and vinn.
.include chain.inc
vss vss 0 0
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 trim_high 1k

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50
xclock vdd vss clk phi phib clkcmp clock_gen
cw_clkcmp clkcmp vss 50f   $ 500 um along the comparator row
cw_phi phi vss 30f    $ 300 um to the switches
cw_phib phib vss 30f  $ 300 um to the switches

* INPUT
* vd = -0.46 V, then +0.46 V from the track phase that starts at 40 ns. The step is in
* place before the switches close at any corner.
vsrcp inp_src 0 pwl(0 0.67 40.5n 0.67 40.6n 1.13)
vsrcn inn_src 0 pwl(0 1.13 40.5n 1.13 40.6n 0.67)
rinp inp_src inp 50
rinn inn_src inn 50
xth vdd vss inp inn phi phib vinp vinn track_hold

.save v(vinp) v(vinn) v(phi) v(vdd)

.control
set num_threads=1
tran 10p 81n
let held = v(vinp) - v(vinn)

* HELD VALUES
* Read 3 ns into the hold. Droop runs from 1 ns after the sampling edge to the comparator edge.
meas tran held_low find held at=38n
meas tran held_first find held at=48n
meas tran held_high find held at=78n
meas tran held_start find held at=76.05n
meas tran held_end find held at=80.05n

* TIME CONSTANT
* From the tail of the step response, while the error falls from 10 % to 1 % of the step.
* The preamp tails kick the hold nodes at the start of the track phase, so the first
* nanosecond is not a single exponential.
let half = v(vdd)[0] / 2
meas tran t_track when v(phi)=$&half rise=1 td=40n
let level_ten = held_high - 0.1 * (held_high - held_low)
let level_one = held_high - 0.01 * (held_high - held_low)
meas tran t_ten when held=$&level_ten rise=1 td=$&t_track
meas tran t_one when held=$&level_one rise=1 td=$&t_track
let tau_ps = 1e12 * (t_one - t_ten) / ln(10)

let gain = (held_high - held_low) / 0.92
let gain_error_pct = 100 * (gain - 1)
let settle_lsb = abs(held_first - held_high) / 15.625m
let droop_lsb = abs(held_end - held_start) / 15.625m
let offset_lsb = (held_high + held_low) / 2 / 15.625m
echo "gain_error_pct = $&gain_error_pct"
echo "settle_lsb = $&settle_lsb"
echo "droop_lsb = $&droop_lsb"
echo "tau_ps = $&tau_ps"
echo "offset_lsb = $&offset_lsb"
.endc

.end
