fold_adc preamp gain at the 17 crossings and headroom at both ends of the range
.include chain.inc
.include direct_input.inc

* INPUT
* The folder bank is the load of every preamp. The coarse comparators add a few fF of
* gate and draw no DC current, so they are left out.
vcm cm 0 0.9
vdiff diff 0 dc 0 pwl(0 0)
einp vinp_src cm diff 0 0.5
einn vinn_src cm diff 0 -0.5

.control
* GAIN AT EACH CROSSING
* x from -2 to 66 LSB in 1/2 LSB steps. The kit's HSPICE compatibility mode makes a DC sweep
* solve a fresh operating point, with gmin stepping, at every point, so the steps are taken as
* a staircase in one transient instead. Each step is held 2 us, which lets the tail bias lines
* of the preamps and folders settle, and is read at its end. A failed measure leaves the gain
* at 0, which fails the row.
option method=gear
* Plain Newton from the initial guess never converges on this chain, and source stepping
* reaches each operating point in about half the iterations of gmin stepping.
option noopiter gminsteps=0
let step = 0.0078125
let steps = 136
let hold = 2u
let level = -0.53125 + step * vector(steps + 1)
let stair = vector(4 * steps)
let index = 0
while index < steps
  let stair[4 * index] = index * hold
  let stair[4 * index + 1] = level[index]
  let stair[4 * index + 2] = index * hold + 1n
  let stair[4 * index + 3] = level[index + 1]
  let index = index + 1
end
alter @vdiff[pwl] = stair
let stop = steps * hold
tran $&hold $&stop
linearize
let rate = deriv(v(diff))
let gain_min = 100
let gain_max = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let out = v(p{$k}p) - v(p{$k}n)
  let slope = deriv(out) / rate
  let gain = 0
  meas tran gain find slope when out=0
  let gain_min = min(gain_min, gain)
  let gain_max = max(gain_max, gain)
end
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"

* HEADROOM AT BOTH ENDS
* Each operating point opens a plot of its own, so the margins are carried in variables.
* An input device counts only while it carries more than a tenth of its current; an idle
* one gets 1 V added so that it never sets the minimum. The dummies are kept apart: at the
* far end of the range their low side carries the step pairs' current as well, which puts
* their input devices in triode 70 to 80 LSB from their crossings.
set tail_margin = 1
set input_margin = 1
set dummy_margin = 1
foreach end -0.5 0.5
  alter vdiff dc = $end
  op
  let tail_margin = $tail_margin
  let input_margin = $input_margin
  let dummy_margin = $dummy_margin
  foreach stage pre0 pre1 pre2 pre3 pre4 pre5 pre6 pre7 pre8 pre9 pre10 pre11 pre12 pre13 pre14 pre15 pre16
    let tail_margin = min(tail_margin, v(xchain.xpreamps.x{$stage}.tail_a) - @m.xchain.xpreamps.x{$stage}.xtail_a.msky130_fd_pr__nfet_01v8[vdsat])
    let tail_margin = min(tail_margin, v(xchain.xpreamps.x{$stage}.tail_b) - @m.xchain.xpreamps.x{$stage}.xtail_b.msky130_fd_pr__nfet_01v8[vdsat])
    foreach device inp refp inn refn
      let margin = @m.xchain.xpreamps.x{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xchain.xpreamps.x{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let idle = @m.xchain.xpreamps.x{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[id] lt 2.5e-6
      let input_margin = min(input_margin, margin + idle)
    end
  end
  foreach stage dummy_low0 dummy_low1 dummy_high0 dummy_high1
    foreach tail tail_a tail_b step_a step_b
      let tail_margin = min(tail_margin, v(xchain.xpreamps.x{$stage}.{$tail}) - @m.xchain.xpreamps.x{$stage}.x{$tail}.msky130_fd_pr__nfet_01v8[vdsat])
    end
    foreach device inp refp inn refn step_inp step_refp step_inn step_refn
      let margin = @m.xchain.xpreamps.x{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xchain.xpreamps.x{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let idle = @m.xchain.xpreamps.x{$stage}.x{$device}.msky130_fd_pr__nfet_01v8_lvt[id] lt 2.5e-6
      let dummy_margin = min(dummy_margin, margin + idle)
    end
  end
  set tail_margin = $&tail_margin
  set input_margin = $&input_margin
  set dummy_margin = $&dummy_margin
end
let tail_margin_mv = $tail_margin * 1000
let input_margin_mv = $input_margin * 1000
let dummy_input_margin_mv = $dummy_margin * 1000
echo "tail_margin_mv = $&tail_margin_mv"
echo "input_margin_mv = $&input_margin_mv"
echo "dummy_input_margin_mv = $&dummy_input_margin_mv"
.endc
.end
