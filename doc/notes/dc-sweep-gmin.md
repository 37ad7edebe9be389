# DC sweeps of the static chain fall back to gmin stepping

Seen: a DC sweep of the bias and the preamps took 2 minutes for 200 points, each point starting gmin stepping, and the offset bench did not finish in 10 minutes.

Cause: under the HSPICE compatibility mode that sign-off's ngspice set-up selects, every point of a DC sweep of the dVGS/R cell together with the preamps fails its first Newton solve. The same deck without that mode ran in 5 s. A tighter or looser tolerance or a higher iteration limit did not help. The cause inside the simulator was not found.

Fix: the offset bench sweeps the input with a slow transient ramp (1 LSB/us), which needs no gmin stepping and lags the chain by less than 0.01 LSB. The preamp bench still uses a DC sweep at 1/2 LSB steps and takes about 90 s a corner.
