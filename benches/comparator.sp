comparator offset, decision time and metastability at the fine and coarse common modes
.include ../spice/comparator.spice

.param cm_fine=1.1 cm_coarse=1.45

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* INPUT
* Half the differential on each side: -20 mV to set the latches, a 0.25 mV/cycle ramp
* from -12 to +12 mV (wide enough for a mismatch draw), -1 mV, +1 mV, then 0 V for five cycles.
vhalfp halfp 0 pwl(0 -10m 10.5n -10m 10.6n -6m 970.6n 6m 970.7n -0.5m 980.5n -0.5m 980.6n 0.5m 990.5n 0.5m 990.6n 0 1050n 0)
vhalfn halfn 0 pwl(0 10m 10.5n 10m 10.6n 6m 970.6n -6m 970.7n 0.5m 980.5n 0.5m 980.6n -0.5m 990.5n -0.5m 990.6n 0 1050n 0)

* FINE COMMON MODE
vcmf cmf halfp {cm_fine}
vcmfn cmfn halfn {cm_fine}
rsp cmf inp 2k
rsn cmfn inn 2k
xfine vdd vss inp inn clk outp outn comparator
cload_p outp vss 5f
cload_n outn vss 5f
cw_outp outp vss 20f   $ 200 um to the back end
cw_outn outn vss 20f

* COARSE COMMON MODE
vcmc cmc halfp {cm_coarse}
vcmcn cmcn halfn {cm_coarse}
rcp cmc inpc 2k
rcn cmcn innc 2k
xcoarse vdd vss inpc innc clk outpc outnc comparator
cloadc_p outpc vss 5f
cloadc_n outnc vss 5f
cw_outpc outpc vss 20f   $ 200 um to the back end
cw_outnc outnc vss 20f

.ic v(outp)=0 v(outn)={vdd} v(outpc)=0 v(outnc)={vdd}
.save v(clk) v(outp) v(outn) v(outpc) v(outnc) v(halfp) v(vdd)

.control
set num_threads=1
tran 10p 1050n
let half = v(vdd)[0] / 2
let high = 0.8 * v(vdd)[0]
let low = 0.2 * v(vdd)[0]

* OFFSET
* The ramp input is read 5.3 ns before the first flip, midway between the last low and the
* first high decision.
meas tran t_flip when v(outp)=$&half rise=1 td=10n
meas tran t_flipc when v(outpc)=$&half rise=1 td=10n
let t_mid = t_flip - 5.3e-9
let t_midc = t_flipc - 5.3e-9
meas tran half_mid find v(halfp) at=$&t_mid
meas tran half_midc find v(halfp) at=$&t_midc
let offset_mv = 2000 * half_mid
let offset_coarse_mv = 2000 * half_midc

* DECISION TIME
meas tran dec_fall trig v(clk) val=$&half rise=1 td=974n targ v(outn) val=$&half rise=1 td=974n
meas tran dec_rise trig v(clk) val=$&half rise=1 td=984n targ v(outp) val=$&half rise=1 td=984n
meas tran dec_fallc trig v(clk) val=$&half rise=1 td=974n targ v(outnc) val=$&half rise=1 td=974n
meas tran dec_risec trig v(clk) val=$&half rise=1 td=984n targ v(outpc) val=$&half rise=1 td=984n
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

* METASTABILITY
* Levels are read 0.2 ns before each reset.
let meta_valid = 1
let meta_valid_coarse = 1
let meta_level_v = 0
let meta_level_coarse_v = 0
foreach t 999.8n 1009.8n 1019.8n 1029.8n 1039.8n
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

echo "offset_mv = $&offset_mv"
echo "decision_ps = $&decision_ps"
echo "meta_valid = $&meta_valid"
echo "meta_level_v = $&meta_level_v"
echo "offset_coarse_mv = $&offset_coarse_mv"
echo "decision_coarse_ps = $&decision_coarse_ps"
echo "meta_valid_coarse = $&meta_valid_coarse"
echo "meta_level_coarse_v = $&meta_level_coarse_v"
.endc

.end
