fine and coarse comparator offset, decision time and metastability
.include ../spice/comparator.spice
.include ../spice/coarse_comparator.spice

* The ring sits at 0.91 V (ss_hot) to 1.28 V (ff_hot). The bench takes VDD - 0.8 V, the low
* end for its supply, where the preamp tail of the comparator has the least headroom.
.param cm_fine={vdd - 0.8} cm_coarse=1.45
.param cycles=34
.param preset_f=-27m low_f=-17m high_f=17m step1_f=0 step2_f=0
.param preset_c=-76m low_c=-66m high_c=66m step1_c=0 step2_c=0

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* Evaluation k starts at 5 ns + k * 10 ns. Evaluation 0 presets the SR latches.
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* INPUT
* Each differential input holds its preset through evaluation 0, ramps from low to high over
* the next cycles, then steps to step1 for one cycle and to step2 for the rest.
vdiff_f diff_f 0 pwl(0 {preset_f} 10.5n {preset_f} 10.6n {low_f} {(10.5 + 10 * cycles) * 1e-9} {high_f}
+ {(10.6 + 10 * cycles) * 1e-9} {step1_f} {(20.5 + 10 * cycles) * 1e-9} {step1_f} {(20.6 + 10 * cycles) * 1e-9} {step2_f})
vdiff_c diff_c 0 pwl(0 {preset_c} 10.5n {preset_c} 10.6n {low_c} {(10.5 + 10 * cycles) * 1e-9} {high_c}
+ {(10.6 + 10 * cycles) * 1e-9} {step1_c} {(20.5 + 10 * cycles) * 1e-9} {step1_c} {(20.6 + 10 * cycles) * 1e-9} {step2_c})

* FINE COMMON MODE
* The ring drives the fine comparators from about 1 to 2 kOhm.
ecmf_p srcp 0 diff_f 0 0.5
vcmf_p cmfp srcp {cm_fine}
ecmf_n srcn 0 diff_f 0 -0.5
vcmf_n cmfn srcn {cm_fine}
rsp cmfp inp 2k
rsn cmfn inn 2k
xfine vdd vss inp inn clk vdd outp outn comparator
cload_p outp vss 5f
cload_n outn vss 5f
cw_outp outp vss 20f   $ 200 um to the back end
cw_outn outn vss 20f

* COARSE COMMON MODE
* The coarse comparators sit on preamp outputs, 7.2 kOhm loads.
ecmc_p srcpc 0 diff_c 0 0.5
vcmc_p cmcp srcpc {cm_coarse}
ecmc_n srcnc 0 diff_c 0 -0.5
vcmc_n cmcn srcnc {cm_coarse}
rcp cmcp inpc 7.2k
rcn cmcn innc 7.2k
xcoarse vdd vss inpc innc clk outpc outnc coarse_comparator
cloadc_p outpc vss 5f
cloadc_n outnc vss 5f
cw_outpc outpc vss 20f   $ 200 um to the back end
cw_outnc outnc vss 20f

.ic v(outp)=0 v(outn)={vdd} v(outpc)=0 v(outnc)={vdd}
.save v(clk) v(outp) v(outn) v(outpc) v(outnc) v(diff_f) v(diff_c) v(inp) v(cmfp) v(vdd)

.control
set num_threads=1

* COARSE RAMP
* 34 cycles from -17 to +17 mV on the fine comparator (1 mV steps) and from -66 to +66 mV on
* the coarse one (4 mV steps), 5 sigma of each cell. A flip must come after the first ramp
* decision, so a threshold outside the window fails the measure.
tran 10p 350n
let half = v(vdd)[0] / 2
meas tran flip1_f when v(outp)=$&half rise=1 td=20n
meas tran flip1_c when v(outpc)=$&half rise=1 td=20n
let edge_f = 5.05e-9 + 10e-9 * floor((flip1_f - 5e-9) / 10e-9)
let edge_c = 5.05e-9 + 10e-9 * floor((flip1_c - 5e-9) / 10e-9)
let before_f = edge_f - 10e-9
let before_c = edge_c - 10e-9
meas tran above1_f find v(diff_f) at=$&edge_f
meas tran below1_f find v(diff_f) at=$&before_f
meas tran above1_c find v(diff_c) at=$&edge_c
meas tran below1_c find v(diff_c) at=$&before_c
let centre_f = (above1_f + below1_f) / 2
let centre_c = (above1_c + below1_c) / 2

* FINE RAMP
* 20 cycles across +-1 mV (fine) and +-4 mV (coarse) about the first estimate, which is within
* half a step of the first ramp.
let value = centre_f - 11e-3
alterparam preset_f = $&value
let value = centre_f - 1e-3
alterparam low_f = $&value
let value = centre_f + 1e-3
alterparam high_f = $&value
let value = centre_c - 14e-3
alterparam preset_c = $&value
let value = centre_c - 4e-3
alterparam low_c = $&value
let value = centre_c + 4e-3
alterparam high_c = $&value
alterparam cycles = 20
reset
tran 10p 210n
let half = v(vdd)[0] / 2
meas tran flip2_f when v(outp)=$&half rise=1 td=20n
meas tran flip2_c when v(outpc)=$&half rise=1 td=20n
let edge_f = 5.05e-9 + 10e-9 * floor((flip2_f - 5e-9) / 10e-9)
let edge_c = 5.05e-9 + 10e-9 * floor((flip2_c - 5e-9) / 10e-9)
let before_f = edge_f - 10e-9
let before_c = edge_c - 10e-9
meas tran above2_f find v(diff_f) at=$&edge_f
meas tran below2_f find v(diff_f) at=$&before_f
meas tran above2_c find v(diff_c) at=$&edge_c
meas tran below2_c find v(diff_c) at=$&before_c
let threshold_f = (above2_f + below2_f) / 2
let threshold_c = (above2_c + below2_c) / 2
let offset_mv = 1000 * threshold_f
let offset_coarse_mv = 1000 * threshold_c
set offset_mv = "$&offset_mv"
set offset_coarse_mv = "$&offset_coarse_mv"

* DECISION AND METASTABILITY CYCLES
* Preset high, then 1 mV below and 1 mV above the threshold just found (evaluations 1 and 2),
* then five evaluations at exactly 0 V, the threshold of nominal devices.
let value = threshold_f + 10e-3
alterparam preset_f = $&value
let value = threshold_f - 1e-3
alterparam low_f = $&value
alterparam high_f = $&value
let value = threshold_f + 1e-3
alterparam step1_f = $&value
let value = threshold_c + 10e-3
alterparam preset_c = $&value
let value = threshold_c - 1e-3
alterparam low_c = $&value
alterparam high_c = $&value
let value = threshold_c + 1e-3
alterparam step1_c = $&value
alterparam cycles = 1
reset
tran 10p 80n
let half = v(vdd)[0] / 2
let high = 0.8 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]

* DECISION TIME
meas tran dec_fall trig v(clk) val=$&half rise=2 targ v(outn) val=$&half rise=1 td=14n
meas tran dec_rise trig v(clk) val=$&half rise=3 targ v(outp) val=$&half rise=1 td=24n
meas tran dec_fallc trig v(clk) val=$&half rise=2 targ v(outnc) val=$&half rise=1 td=14n
meas tran dec_risec trig v(clk) val=$&half rise=3 targ v(outpc) val=$&half rise=1 td=24n
if dec_rise > dec_fall
  let decision_ps = 1e12 * dec_rise
else
  let decision_ps = 1e12 * dec_fall
end
if dec_risec > dec_fallc
  let decision_coarse_ps = 1e12 * dec_risec
else
  let decision_coarse_ps = 1e12 * dec_fallc
end

* KICKBACK
let kick = abs(v(inp) - v(cmfp))
meas tran kick_v max kick from=14n to=35n
let kickback_mv = 1000 * kick_v

* METASTABILITY
* Levels are read 0.2 ns before each reset.
let meta_valid = 1
let meta_valid_coarse = 1
let meta_level_v = 0
let meta_level_coarse_v = 0
foreach t 39.8n 49.8n 59.8n 69.8n 79.8n
  meas tran lp find v(outp) at=$t
  meas tran ln find v(outn) at=$t
  meas tran lpc find v(outpc) at=$t
  meas tran lnc find v(outnc) at=$t
  if (lp > low) & (lp < high)
    let meta_valid = 0
  end
  if abs(lp - ln) < (high - low)
    let meta_valid = 0
  end
  if (lpc > low) & (lpc < high)
    let meta_valid_coarse = 0
  end
  if abs(lpc - lnc) < (high - low)
    let meta_valid_coarse = 0
  end
  let meta_level_v = lp
  let meta_level_coarse_v = lpc
end

echo "offset_mv = $offset_mv"
echo "decision_ps = $&decision_ps"
echo "meta_valid = $&meta_valid"
echo "meta_level_v = $&meta_level_v"
echo "offset_coarse_mv = $offset_coarse_mv"
echo "decision_coarse_ps = $&decision_coarse_ps"
echo "meta_valid_coarse = $&meta_valid_coarse"
echo "meta_level_coarse_v = $&meta_level_coarse_v"
echo "kickback_mv = $&kickback_mv"
.endc

.end
