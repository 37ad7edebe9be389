track_hold hold gain error, full-scale settling and droop
.include ../spice/track_hold.spice
.include ../spice/clock_gen.spice

vdd vdd 0 {vdd}
vss vss 0 0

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
vinp inp_src 0 pwl(0 0.67 40.5n 0.67 40.6n 1.13)
vinn inn_src 0 pwl(0 1.13 40.5n 1.13 40.6n 0.67)
rinp inp_src inp 50
rinn inn_src inn 50
xth vdd vss inp inn phi phib outp outn track_hold

* PREAMP INPUTS
vdrain pre_drain 0 {vdd - 0.41}
vtail pre_tail 0 0.3
xprep pre_drain outp pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=63 l=0.5 nf=6 m=21 ad=8.82 as=11.97 pd=64.68 ps=86.28   $ the preamp input device
xpren pre_drain outn pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=63 l=0.5 nf=6 m=21 ad=8.82 as=11.97 pd=64.68 ps=86.28
cw_outp outp vss 50f   $ 500 um along the preamp row
cw_outn outn vss 50f

.save v(outp) v(outn) v(phi) v(vdd)

.control
set num_threads=1
tran 10p 81n
let held = v(outp) - v(outn)

* HELD VALUES
* Read 3 ns into the hold. Droop runs from 1 ns after the sampling edge to the comparator edge.
meas tran held_low find held at=38n
meas tran held_first find held at=48n
meas tran held_high find held at=78n
meas tran held_start find held at=76.05n
meas tran held_end find held at=80.05n

* TIME CONSTANT
* From the step response 1 and 2 ns after the switches close.
let half = v(vdd)[0] / 2
meas tran t_track when v(phi)=$&half rise=1 td=40n
let t_one = t_track + 1n
let t_two = t_track + 2n
meas tran held_one find held at=$&t_one
meas tran held_two find held at=$&t_two
let tau_ps = 1e12 * 1n / ln((held_high - held_one) / (held_high - held_two))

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
