# DC sweeps of the static chain fall back to gmin stepping

Seen: a DC sweep of the bias and the preamps took 2 minutes for 200 points, each point starting gmin stepping, and the offset bench did not finish in 10 minutes. The preamp bench (137 points) needed 51,300 Newton iterations at tt.

Cause: in HSPICE compatibility mode (`ngbehavior=hsa`, which sign-off writes into every .spiceinit and the kit's models need) ngspice 45 solves every point of a DC sweep as a new operating point from the initial junction voltages. It does not start from the previous point. A 5-point sweep of the preamp bench took 1847 iterations, exactly five cold operating points of 369, against 491 without the mode. The cold operating point of this chain needs gmin stepping in either mode (operating-point-source-stepping.md), so every point pays for it. A tolerance or a higher itl2 cannot help, because the sweep never runs the warm Newton solve that itl2 limits.

Fix: no bench of the static chain uses `dc`.

- The preamp bench steps the input as a staircase in one transient (`alter @vdiff[pwl]` with the 137 levels, 2 us a level, each read at its end after `linearize`). It takes about 6,400 iterations at tt and gives the DC sweep's gains within 0.0003.
- The offset bench keeps its slow ramp of 1 LSB/us, which lags the chain by under 0.01 LSB. Points every 0.2 LSB are enough for the crossing finder.

A level shorter than about 1 us has not settled. Each step of the input disturbs the tail bias lines of the preamps and folders (`npre` by 88 uV and `nfold` by 30 uV, 20 ns after a step at x = 0), and they recover over several hundred ns. With 20 ns levels the gain of preamp 0 read 4.052 against 4.073 from the DC sweep (preamp bench, tt, folder bank extracted).
