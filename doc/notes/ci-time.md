# CI time

CI runs `make test`: the back end's unit bench, the measurement scripts' tests and `signoff run` on both configurations. A machine may have only two cores, and a CI run past 120 minutes is void, so CI must finish within 60 minutes pinned to two cores (`taskset -c 0,1 bash .ci/run`). .ci/run prints the CPU minutes and wall time of `make test` last and keeps them in build/ci-time.txt.

## Two-core run

| Run | Machine | CPU minutes | Wall minutes |
|---|---|---|---|
| clean clone of 7c9d4e3, 8 cores | review machine | 165 | 27 |
| clean clone of 7c9d4e3, pinned to two cores | review machine | | 73 |
| CI of 71b73c3, 8 cores | the machine that ran it | 336 | 51 |
| .ci/run on a clean clone of 0f803d8, empty HOME, pinned to two cores | this machine | 179.8 | 91.7 |
| .ci/run on a clean clone of 6532bff (averaging network), empty HOME, pinned to two cores | a machine of the same speed (ramp at tt 466.5 s) | 166.8 | 85.4 |
| .ci/run on a clean clone of ee6ec01 (power-down), empty HOME, pinned to two cores | the same machine as 6532bff (ramp at tt 708.7 s) | 234.1 | 119.1 |
| .ci/run on a clean clone of e600e64 (swept bandwidth bench, tap capacitors), empty HOME, pinned to two cores | another machine (ramp at tt 244.0 s) | 120.9 | 61.4 |
| .ci/run on a clean clone of 03df20b (the model's sweep halved), empty HOME, pinned to two cores | the same machine as e600e64 (ramp at tt 236.1 s) | 110.2 | 56.0 |
| .ci/run on a clean clone of 7e41a3c (documents only after 03df20b), empty HOME, pinned to two cores | the same machine, an hour later (ramp at tt 223.9 s) | 129.8 | 65.4 |
| .ci/run on a clean clone of b850388 (guard ring corners, implant check), empty HOME, pinned to two cores | another machine (ramp at tt 528.9 s) | 254.8 | 129.2 |

Machines differ by about two in speed, and a loaded machine spends more CPU seconds on the same run than a quiet one. The yardstick is the CPU seconds of the ramp bench at tt (the ramp with the model on the same ramp): 412.9 s pinned to one core of this machine while it was otherwise quiet (`signoff sim signoff/fold_adc.toml ramp --corner tt --samples 0 -j 1`, commit c6a7ae5), and 490.3 s in the two-core run above. The same bench took 739 s before the changes below and 569 s after them with six other simulations running beside it.

## CPU per bench

Before: the review's clean-clone run of 7c9d4e3 (8 cores, faults left out unless named). After: the two-core run above, from the run folders of build/signoff (a command bench prints its own cpu_seconds; for a deck the time from its deck to the end of its log is taken, which on a dedicated core is its CPU time).

| Bench | Runs | Before, review machine (CPU-min) | After, this machine (CPU-min) | One run before and after on this machine, same load |
|---|---|---|---|---|
| ramp (four corners, tt with the model, three mismatch samples) | 8 and 7 | 41 | 46.6 | tt with the model 739 to 569 s |
| ramp125 | 4 | 19 | 23.5 | tt 490 to 338 s |
| trim | 12 | 18 | 26.9 | ff_hot, 85 C, 1.71 V 180 to 103 s |
| offset | 20 | 14 | 19.1 | three samples 285 to 174 s |
| model | 4 | 16 | 10.9 | ss_hot 403 to 201 s |
| preamp | 8 | 12 | 5.0 | tt, both decks 422 to 81 s |
| track_hold | 6 | 8 | 6.9 | ss_hot 109 to 52 s |
| step | 4 | 7 | 8.3 | tt 161 to 113 s |
| scan | 1 | 6 | 6.3 | tt 523 to 340 s |
| flow, sine, trim_offset, comparator, clock_gen, bandwidth, logic, reset | | 10 | 15.6 | sine 285 to 180 s, trim_offset 171 to 132 s |
| faults (preamp load, ladder segment, bubble wrap) | | 20 | 5.7 min of wall time | |
| whole run | | 165 | 179.8 | |

The two machines are not alike, so the columns cannot be compared row by row. A ramp run averaged about 310 s on the review machine before the changes and 400 s here after them, although the changes took a quarter off a ramp on this machine. The last column compares the same bench on this machine, before and after, at the same load.

The bound is missed: 91.7 minutes on two cores against 60. The cuts below took between a third and four fifths off each bench, but this machine runs a bench about 1.7 times as long as the review machine, and two jobs on two cores run about 1.2 times as long as one job on a quiet core (the yardstick took 490.3 s in CI against 412.9 s). About 65 CPU-minutes more must go, and the levers that are measured and not yet taken are listed at the end.

## What changed

- Whole-converter benches (ramp, ramp125, step, sine, scan). ngspice lowers trtol to 1 for the whole circuit once an XSPICE device is present, and the back end's bridges are XSPICE devices. The decks now set `xtrtol=3` and a 1 ns maximum step, and stop just after the last code is read. At 5 or 7 the coarse comparator decides the wrong way (xspice-trtol.md, coarse-comparator-time-step.md). The scan bench strobes each point right after the last shift of the one before (69.5 cycles in place of 72.5). The ramp at tt went from 55,498 to 37,708 Newton iterations (transient-speed.md).
- Preamp bench. In the kit's HSPICE compatibility mode every point of a DC sweep is a fresh operating point, which this chain reaches only by stepping. The input is now a staircase in one transient, 2 us a level, and the operating point goes straight to source stepping. At tt it went from about 52,000 to 7,007 iterations (dc-sweep-gmin.md, operating-point-source-stepping.md).
- Offset bench. Ramp points every 0.2 LSB in place of 0.05, source stepping, and the comparator clock's first edge 0.5 ns after the operating point. A nominal run went from 11,203 to 5,430 iterations.
- Trim bench. The code search is bracketed from outside the code range, the high end starts at the low end's code, and the transition search converts the ends of its range only when needed: 23 conversions in place of 34, with the same codes (trim-first-edge.md).
- track_hold bench. It now carries the converter's 22 comparators, so its matrix grew from 2,719 to 6,407 equations, but with KLU and a 50 ps maximum step over 40.5 ns it went from 8,210 time points (10 ps steps) to 1,507 at ss_hot (track-hold-comparator-edge.md, transient-step-argument.md).
- Model bench. The track_hold deck gives the switch timing, so the clock_gen deck no longer runs, bandwidth and .noise share one deck, the nominal-device chain and sine are dropped (they held no row), and the gated sine runs the model with a 1 ns step. At ss_hot it went from 403 to 201 s.

## Figures that moved

Every figure was compared with today's at the same corner before a setting was taken, and a setting that moved a row by more than a tenth of its margin was not taken. These moved:

| Row | Corner | Before | After | Why |
|---|---|---|---|---|
| hold_settling | ss_hot | 0.162 LSB | 0.184 LSB | the bench now reads the held value at the comparator edge of a converter-loaded hold node |
| hold_gain_error | tt | 0.200 % | 0.289 % | the coarse comparators' kickback through the preamps, which the old bench did not carry |
| hold_gain_error_cold_high_supply | ff_hot at 1.89 V, -40 C | 0.85 % | 1.04 % | the same; the row stays pending |
| trimmed_full_scale | tt at 85 C, 1.89 V | 0.109 LSB | 0.117 LSB | one bisection step flips with source stepping, within 0.013 LSB |
| model_sndr | ss_hot | 35.46 dB | 35.42 dB | the track_hold parameters of the new bench and the 1 ns model step, within 0.12 dB |

The hold rows' moves are the purpose of the new bench, not of a setting. At tt hold_gain_error reads 0.294 % with reltol 1e-6, so the bench's reltol 1e-4 reads it 0.005 % low (track-hold-gain-reltol.md).

## Cost per MOSFET

A whole-converter run costs about in proportion to its MOSFET instances, because three quarters of its time is device evaluation and the Newton iterations hardly change with the netlist. The ramp at tt was run with the drawn folder bank as Magic extracts it (280 finger transistors, 1,138 MOSFETs in the converter) and with its fingers merged into 60 instances, as in the schematic (folder-bank-merged-fingers.md): 575.6 s against 499.0 s on the same loaded machine, with the same codes. Of the 76.6 s, about 16 s belong to the block and static chain runs of the model inside the bench, so the converter's own transient costs about 0.27 s of CPU per MOSFET per 68-cycle ramp at that load, or about 7 us per MOSFET per Newton iteration (37,708 iterations). Its average over all 1,138 MOSFETs is about the same, 0.28 s, since the transient takes about 320 s of the bench.

Drawn as Magic extracts it, the preamp array adds about 1,214 transistors (1,340 fingers against 126 instances), which is about 330 s more for each ramp-like run at that load and more than doubles the static chain. Its fingers must therefore be merged (`make merged`, tools/merge_fingers.py) or CI must have that room. The merged bank is not used in CI yet, because it redraws every fixed-seed mismatch sample (the draw order follows the netlist), which moved comparator_input_offset by 0.007 LSB in five samples against an allowed 0.0033.

## Not taken

- The merged folder bank (above): about 13 % of every whole-converter run and more of the static chain, once a redraw of the fixed-seed samples is accepted or avoided.
- `.options bypass=1` cut the step bench at tt from 123.4 to 106.7 s with the same codes (11,424 against 11,217 iterations). On the ramp at tt (the CI run's deck of 0f803d8, run again with more nodes saved, one core each) it cut the transient from 349.8 to 294.1 s with 37,839 against 37,708 iterations and the same 64 codes. The held differential, the fine signals and the coarse preamp outputs before every falling CLK edge moved by at most 0.027, 0.029 and 0.025 LSB, and the power by 0.002 mW, as judged in transient-speed.md. It was found after the CI run and has not been run at the other corners or in the static chain benches, so it is not used yet.
- trtol 5 and 7, Gear integration, a 2 ns maximum step, looser vntol and abstol, and slower input edges (transient-speed.md).

## With the averaging network

The clean-clone run of commit 6532bff took 85.4 minutes and 166.8 CPU-minutes pinned to two cores, with the ramp at tt at 466.5 CPU-seconds, on a machine of about the speed of the 0f803d8 run above (490.3 s). The bound of 60 minutes is still missed by the same margin. The change added:

| Added | Runs | CPU-minutes in that run |
|---|---|---|
| offset bench with nominal devices (rows nominal_transition_error and end_crossing_error) | 4 | 3.5 |
| kickback deck inside the step bench | 4 | 1.9 |
| end transitions at trim codes 0, 16 and 31 in one trim run | 1 | about 0.7 |
| fault comparator_input_narrow (model at both slow corners) | 2 | 5.9 |

The array itself (10 MOSFETs more in each of the four dummies, 42 resistors and 42 capacitors) did not lengthen the whole-converter runs measurably: the ramp at tt took 466.5 s against 490.3 s, within what the two machines differ. The spec group took 75 minutes of wall time and the faults 9 minutes. The levers listed under "Not taken" stand as they were.

## With the power-down mode

The clean-clone run of commit ee6ec01 took 119.1 minutes and 234.1 CPU-minutes pinned to two cores, with the ramp at tt at 708.7 CPU-seconds. The bound of 60 minutes is missed by twice its margin, and the run came within a minute of the 120 minutes after which a two-core machine's CI is void. A two-core landing machine of this speed would therefore not land it; the machine that lands this project has more cores and took 31 minutes for the last landing. The change added:

| Added | Runs | CPU-minutes in that run |
|---|---|---|
| wake bench, 20 cycles of the whole converter from the EN-low operating point | 4 | 8.4 |
| power_down bench, 11 cycles with the converter off | 2 | 0.5 |
| fault comparator_switch_polarity (power_down at tt) | 1 | 0.3 |

The larger part is the netlist. The bias's switches, boost copies, their gate drive and charge-injection dummies, the comparators' reference switches and the clock gate add about 180 MOSFET instances to the converter, about 16 %, and every whole-converter and static-chain run grew with them: the step bench at tt took 161.9 CPU-seconds on commit ee6ec01 against 132.3 s on commit ef40166, with 11,426 against 11,365 Newton iterations, both pinned to one core of this machine at the same time beside other runs. The ramp's 708.7 s also carries the model's block runs. The levers under "Not taken" stand, and the boost's copies could be folded into fewer instances (most are already single instances with m), which was not tried.

## With the swept bandwidth bench

The bandwidth bench now runs .ac at each of the 63 transitions, each with its own operating
point (about 2 s a transition on one quiet core: 1.5 s of operating point with dynamic gmin
stepping, the rest the .ac), and the model bench takes its lag from the same sweep. On the
machine of the last two rows, about 2.9 times as fast as that of ee6ec01 by the yardstick,
the clean-clone run of e600e64 took 61.4 minutes and 120.9 CPU-minutes pinned to two cores,
over the bound. What the sweep added in that run:

| Added | Runs | CPU-seconds in that run |
|---|---|---|
| bandwidth bench, 63 transitions | 2 | 131.6 and 164.8 (the one-transition deck took a few seconds) |
| the model's chain run, 63 transitions and the .noise run | 4, and 4 more in the faults comparator_input_narrow and ladder_segment_long | 129 to 193 each (7 s for the one-transition deck before) |

The model needs only the lowest figure, and the chain is mirror-symmetric about x = 32
(the bandwidth bench prints a transition against its mirror: 0.42 % apart at most at
ss_hot, 0.68 % at ss_cold), so the model sweeps transitions 1 to 32: its chain run at
ss_hot on one quiet core took 75.9 s against 147.4 s, with the same lag. The .ac grid also
stops at 1 GHz, with the same points below it, which leaves every figure unchanged. The
clean-clone run of 03df20b then took 56.0 minutes and 110.2 CPU-minutes: the spec group
2,922 s against 3,124 s and the faults 408 s against 529 s. Every figure of the two runs is
the same; the model's lag is lowest in the lower half at all four corners.

The run of 7e41a3c, with the same circuits and benches, took 65.4 minutes and 129.8
CPU-minutes on the same machine an hour later. Its command benches took 106.2 CPU-minutes
against 89.3 (ramp125 871 against 670 s, offset 1,091 against 765 s, bandwidth 345 against
252 s), while the ramp at tt took 223.9 against 236.1 s, so the yardstick did not show the
slowdown. The 60-minute bound is therefore met in one of the two runs of the same code on
this machine, with under 7 % of margin in that one.

Three runs of the ramp at tt on different machines (708.7, 466.5 and 236.1 CPU-seconds)
show how far machines differ, so 56.0 minutes here does not say that a two-core machine of
the speed of ee6ec01's would finish within 60. The levers under "Not taken" stand.

The run of b850388 changed no circuit or bench, and its values.csv gives the same README
table as that of 03df20b. It took 129.2 minutes and 254.8 CPU-minutes on a machine where
the ramp at tt took 528.9 s of CPU, 2.24 times the 236.1 s of 03df20b's: the spec group
took 6,783 s and the faults 910 s. On such a machine the run is past the 60-minute bound
and past the 120 minutes after which a CI run is void.
