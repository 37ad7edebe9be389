clock_gen phase timing with the track_hold, one comparator and the clock inputs of 21 more as loads
.include ../spice/clock_gen.spice
.include ../spice/track_hold.spice
.include ../spice/comparator.spice

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* Three periods at 100 MS/s, then three at 125 MS/s.
vclk clk_src 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 35n 0 35.1n {vdd} 39n {vdd} 39.1n 0 43n 0 43.1n {vdd} 47n {vdd} 47.1n 0 51n 0 51.1n {vdd} 55n {vdd} 55.1n 0)
rclk clk_src clk 50
xclock vdd vss clk vdd phi phib clkcmp clock_gen

* TRACK AND HOLD
* Its switch gates load PHI and PHIB. Their channel charge follows the input, not the load
* on the hold nodes, so the preamps are left out here; the track_hold bench has them.
vinp inp_src 0 0.9
vinn inn_src 0 0.9
rinp inp_src inp 50
rinn inn_src inn 50
xth vdd vss inp inn phi phib outp outn track_hold
cw_outp outp vss 50f   $ 500 um along the preamp row
cw_outn outn vss 50f
cw_phi phi vss 30f    $ 300 um to the switches
cw_phib phib vss 30f  $ 300 um to the switches

* COMPARATORS
vcmp_p cmp_p 0 1.1005
vcmp_n cmp_n 0 1.0995
cw_clkcmp clkcmp vss 50f   $ 500 um along the comparator row
xcmp0 vdd vss cmp_p cmp_n clkcmp vdd out0 outb0 comparator
* Clock inputs of the other 21 comparators: the tail and the four reset devices, each with
* its channel on the rail it sits on during its own phase.
xload_tail vss clkcmp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 m=21 ad=1.12 as=2.32 pd=0.56 ps=17.16
xload_reset vdd clkcmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=84 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ic v(out0)=0 v(outb0)={vdd}
.save v(clk) v(phi) v(phib) v(clkcmp) v(vdd)

.control
set num_threads=1
tran 5p 59n
let half = v(vdd)[0] / 2

* 100 MS/s: sampling edge at 15 ns, comparator edge at 20 ns
meas tran t_open trig v(clk) val=$&half rise=1 td=14n targ v(phi) val=$&half fall=1 td=14n
meas tran skew trig v(phi) val=$&half fall=1 td=14n targ v(phib) val=$&half rise=1 td=14n
meas tran t_cmp trig v(clk) val=$&half fall=1 td=19n targ v(clkcmp) val=$&half rise=1 td=19n
meas tran t_close trig v(clk) val=$&half fall=1 td=19n targ v(phi) val=$&half rise=1 td=19n
meas tran track trig v(phi) val=$&half rise=1 td=19n targ v(phi) val=$&half fall=1 td=24n

* 125 MS/s: comparator edge at 39 ns, sampling edge at 43 ns
meas tran track_fast trig v(phi) val=$&half rise=1 td=38n targ v(phi) val=$&half fall=1 td=42n
meas tran t_cmp_fast trig v(clk) val=$&half fall=1 td=38n targ v(clkcmp) val=$&half rise=1 td=38n
meas tran t_close_fast trig v(clk) val=$&half fall=1 td=38n targ v(phi) val=$&half rise=1 td=38n

let t_open_ps = 1e12 * t_open
let skew_ps = 1e12 * skew
let t_cmp_ps = 1e12 * t_cmp
let t_close_ps = 1e12 * t_close
let close_margin_ps = 1e12 * (t_close - t_cmp)
let track_ps = 1e12 * track
let track_125_ps = 1e12 * track_fast
let close_margin_125_ps = 1e12 * (t_close_fast - t_cmp_fast)
echo "t_open_ps = $&t_open_ps"
echo "skew_ps = $&skew_ps"
echo "t_cmp_ps = $&t_cmp_ps"
echo "t_close_ps = $&t_close_ps"
echo "close_margin_ps = $&close_margin_ps"
echo "track_ps = $&track_ps"
echo "track_125_ps = $&track_125_ps"
echo "close_margin_125_ps = $&close_margin_125_ps"
.endc

.end
