fold_adc bias wake-up from power-down: settling of the bias lines and fine signals after EN rises
.include ../spice/preamp_array.spice
.include ../spice/static_chain.spice
.include direct_input.inc

.param boost_cycles = 10   $ the back end's BOOST_CYCLES

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vreft reft_src 0 1.15
rreft reft_src vreft 10
vrefb refb_src 0 0.65
rrefb refb_src vrefb 10

* IBIAS comes from a supply of its own, so i(vdd) is the chain's current alone.
vibias ibias_supply 0 {vdd}
ibias ibias_supply ibias 20u
rbias_out ibias_supply ibias 10meg

* ENABLE AND BOOST
* EN from the pin through 50 Ohm. BOOST from the back end's output cell (1 kOhm, 20 fF of
* wire), high from 300 ps after EN for boost_cycles + 1 clock cycles, the shortest that the
* back end gives, when EN rises just before a clock edge.
ven en_src 0 pwl(0 0 5n 0 5.2n {vdd})
ren en_src en 50
vboost boost_src 0 pwl(0 0 5.3n 0 5.35n {vdd} {5.3n + (boost_cycles + 1) * 10n} {vdd} {5.35n + (boost_cycles + 1) * 10n} 0)
rboost boost_src boost 1k
cw_boost boost 0 20f

* INPUT
* A DC differential input, set at a code centre by the control section.
vin_p vinp_src 0 dc 0.9
vin_n vinn_src 0 dc 0.9

* STATIC CHAIN
xchain vdd 0 vinp vinn vreft vrefb ibias en boost trim0 trim1 trim2 trim3 trim4 p0p p0n p1p p1n p2p p2n p3p
+ p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p
+ p14n p15p p15n p16p p16n s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n
+ s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n static_chain

.save i(vdd) v(en) v(boost) v(xchain.npre) v(xchain.nfold) v(xchain.ntrim) v(xchain.ptrim)
+ v(xchain.xbias.cell_gate) v(xchain.xbias.cell_drain)
+ v(s0p) v(s0n) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) v(s5p) v(s5n) v(s6p) v(s6n)
+ v(s7p) v(s7n) v(s8p) v(s8n) v(s9p) v(s9n) v(s10p) v(s10n) v(s11p) v(s11n) v(s12p) v(s12n)
+ v(s13p) v(s13n) v(s14p) v(s14n) v(s15p) v(s15n)

.control
set num_threads=1
option method=gear
* Source stepping reaches the operating point of the chain in about half the iterations of
* gmin stepping.
option noopiter gminsteps=0

* CURRENT WITH EN LOW
op
let idd_off_op_ua = -1e6 * i(vdd)
echo "idd_off_op_ua = $&idd_off_op_ua"

* WAKE-UP AT THREE CODE CENTRES
* Each line is settled once it stays within 1 % of its value at the end of the run, 500 ns
* after EN rises, and the fine signals once every one stays within 4 mV of its own final
* value. A measure that fails leaves the settling time at the length of the run.
set centres = ( 2.5 31.5 61.5 )
set count = 0
foreach point low mid high
  let next = $count + 1
  set count = $&next
  let x = $centres[$count]
  let diff = x / 64 - 0.5
  let level_p = 0.9 + diff / 2
  let level_n = 0.9 - diff / 2
  alter vin_p dc = $&level_p
  alter vin_n dc = $&level_n
  tran 0.1n 505n 0 1n
  let t_en = 5.1e-9
  let stop = 505e-9

  if $count eq 1
    let idle_current = 0
    meas tran idle_current avg i(vdd) from=0.5n to=4.5n
    let idd_off_tran_ua = -1e6 * idle_current
    echo "idd_off_tran_ua = $&idd_off_tran_ua"
  end

  foreach line npre nfold ntrim ptrim
    let wave = v(xchain.{$line})
    let final = wave[length(wave) - 1]
    let excess = abs(wave - final) - 0.01 * abs(final)
    let settle = stop
    meas tran settle when excess=0 cross=last
    let settle_ns = (settle - t_en) * 1e9
    echo "{$line}_settle_ns_{$point} = $&settle_ns"
  end

  let worst = 0 * time
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let fine = v(s{$k}p) - v(s{$k}n)
    let error = abs(fine - fine[length(fine) - 1])
    let worst = (worst gt error) * worst + (worst le error) * error
  end
  let excess = worst - 4e-3
  let settle = stop
  meas tran settle when excess=0 cross=last
  let settle_ns = (settle - t_en) * 1e9
  echo "fine_settle_ns_{$point} = $&settle_ns"
end
.endc
.end
