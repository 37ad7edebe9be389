ladder tap accuracy at mid trim and full-scale trim range
.include ../spice/bias.spice
.include ../spice/ladder.spice

vdd vdd 0 {vdd}

* BIAS
ibias vdd ibias 20u
rbias vdd ibias 10meg
xbias vdd 0 ibias vdd 0 npre nfold ntrim ptrim bias

* REFERENCES
vreft reft_source 0 1.15
rreft reft_source vreft 10
vrefb refb_source 0 0.65
rrefb refb_source vrefb 10

* TRIM PINS
* Each level is a source that the control section sets to 0 or to the supply.
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k
vtrim4 trim4_source 0 0
rtrim4 trim4_source trim4 1k

xladder vdd 0 vreft vrefb ntrim ptrim trim0 trim1 trim2 trim3 trim4 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 ladder

.save v(vdd) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(xladder.top0) v(xladder.bottom0) v(xladder.top1) v(xladder.bottom1) v(xladder.top2) v(xladder.bottom2) v(xladder.top3) v(xladder.bottom3) v(xladder.top4) v(xladder.bottom4)

.control
set num_threads=1
op
let supply = v(vdd)
set supply_level = $&supply

* MID TRIM
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = $supply_level
op
let tap_error = 0
let tap_error = max(tap_error, abs(v(tap0) - 0.650000))
let tap_error = max(tap_error, abs(v(tap1) - 0.681250))
let tap_error = max(tap_error, abs(v(tap2) - 0.712500))
let tap_error = max(tap_error, abs(v(tap3) - 0.743750))
let tap_error = max(tap_error, abs(v(tap4) - 0.775000))
let tap_error = max(tap_error, abs(v(tap5) - 0.806250))
let tap_error = max(tap_error, abs(v(tap6) - 0.837500))
let tap_error = max(tap_error, abs(v(tap7) - 0.868750))
let tap_error = max(tap_error, abs(v(tap8) - 0.900000))
let tap_error = max(tap_error, abs(v(tap9) - 0.931250))
let tap_error = max(tap_error, abs(v(tap10) - 0.962500))
let tap_error = max(tap_error, abs(v(tap11) - 0.993750))
let tap_error = max(tap_error, abs(v(tap12) - 1.025000))
let tap_error = max(tap_error, abs(v(tap13) - 1.056250))
let tap_error = max(tap_error, abs(v(tap14) - 1.087500))
let tap_error = max(tap_error, abs(v(tap15) - 1.118750))
let tap_error = max(tap_error, abs(v(tap16) - 1.150000))
let tap_error_mv = 1000 * tap_error
let span_mid = v(tap16) - v(tap0)

* CODE 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
op
let fs_code0_lsb = (v(tap16) - v(tap0) - op2.span_mid) / 7.8125e-3

* CODE 31
alter vtrim0 dc = $supply_level
alter vtrim1 dc = $supply_level
alter vtrim2 dc = $supply_level
alter vtrim3 dc = $supply_level
alter vtrim4 dc = $supply_level
op
let fs_code31_lsb = (v(tap16) - v(tap0) - op2.span_mid) / 7.8125e-3
* Headroom of the DAC units with every bit on
let dac_margin = 1
let dac_margin = min(dac_margin, v(vdd) - v(xladder.top0) - abs(@m.xladder.xsource0.msky130_fd_pr__pfet_01v8[vdsat]))
let dac_margin = min(dac_margin, v(xladder.bottom0) - @m.xladder.xsink0.msky130_fd_pr__nfet_01v8[vdsat])
let dac_margin = min(dac_margin, v(vdd) - v(xladder.top1) - abs(@m.xladder.xsource1.msky130_fd_pr__pfet_01v8[vdsat]))
let dac_margin = min(dac_margin, v(xladder.bottom1) - @m.xladder.xsink1.msky130_fd_pr__nfet_01v8[vdsat])
let dac_margin = min(dac_margin, v(vdd) - v(xladder.top2) - abs(@m.xladder.xsource2.msky130_fd_pr__pfet_01v8[vdsat]))
let dac_margin = min(dac_margin, v(xladder.bottom2) - @m.xladder.xsink2.msky130_fd_pr__nfet_01v8[vdsat])
let dac_margin = min(dac_margin, v(vdd) - v(xladder.top3) - abs(@m.xladder.xsource3.msky130_fd_pr__pfet_01v8[vdsat]))
let dac_margin = min(dac_margin, v(xladder.bottom3) - @m.xladder.xsink3.msky130_fd_pr__nfet_01v8[vdsat])
let dac_margin = min(dac_margin, v(vdd) - v(xladder.top4) - abs(@m.xladder.xsource4.msky130_fd_pr__pfet_01v8[vdsat]))
let dac_margin = min(dac_margin, v(xladder.bottom4) - @m.xladder.xsink4.msky130_fd_pr__nfet_01v8[vdsat])
let dac_margin_mv = 1000 * dac_margin

let tap_error_mv = op2.tap_error_mv
let fs_code0_lsb = op3.fs_code0_lsb
echo "tap_error_mv = $&tap_error_mv"
echo "fs_code0_lsb = $&fs_code0_lsb"
echo "fs_code31_lsb = $&fs_code31_lsb"
echo "dac_margin_mv = $&dac_margin_mv"
.endc
.end
