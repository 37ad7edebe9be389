# Whole-converter ramp over the 10-minute limit

Seen: the 68-cycle ramp at tt advanced about 1.3 s of CPU per ns of simulated time, which puts a run near 15 minutes.

Cause: with a maximum step of 50 ps the run needs about 34 time points a ns, and the SPARSE solver spent 2.4 ms a factorisation on the 850-transistor matrix.

Fix: the KLU solver (.options klu) and a maximum step of 200 ps. A 40 ns slice went from 56 s to 25 s, and the ramp at tt took 413 s of CPU (ramp bench, tt, schematic).
