# Track-and-hold bench held to 10 ps steps

Seen: the track_hold bench (`tran 10p 81n`, schematic, folder bank extracted) took 8210 time points at ss_hot with none rejected, one every 10 ps, and 107 s of analysis.

Cause: when no maximum step is given, ngspice caps the time step at the print step whenever that is shorter than a fiftieth of the run. The 10 ps print step therefore set every step, and the truncation error control never acted.

Fix: the bench names a maximum step of 50 ps (`tran 10p 40.5n 0 50p`). With the default reltol of 1e-3 and 50 ps steps the gain error moved by 0.027 % against 10 ps steps, because the held values are read to a tenth of a millivolt, so reltol is 1e-4. At ss_hot the converter-loaded deck went from 4112 points and 11655 iterations (10 ps) to 1507 points and 5622 iterations, and gain error, settling and time constant moved by 0.004 %, 0.0007 LSB and 1.7 ps.
