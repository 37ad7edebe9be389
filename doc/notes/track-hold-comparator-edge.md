# Track-and-hold bench read the held value too early

Seen: in a whole-converter run at ss_hot with full-scale steps, a step left about 0.18 LSB of held error beyond that of a settled level, where the track_hold bench printed 0.16 LSB. The bench read the held value 3 ns into hold, had no comparators on CLKCMP, put 30 fF on PHI and PHIB, and stepped its input just before the track phase.

Cause: the held value keeps moving through the hold phase, so the reading depends on when it is taken. After a step the preamp tails are still settling and draw charge from the floating hold nodes, and the first sample's error at tt grows from 0.06 LSB 1 ns into hold to 0.09 LSB at the comparator edge. The six coarse comparators, whose input pairs sit directly on preamp outputs, also push the two hold nodes apart by about 0.9 mV during hold at tt. With only the 16 fine comparators, or none, the drift is 0.3 mV, and the hold gain error at the comparator edge is 0.23 % instead of 0.29 %.

Fix: the bench now loads and clocks the hold nodes as the converter does. It carries the 16 fine and 6 coarse comparators on CLKCMP with 10 fF on each output, 10 fF on PHI and PHIB, steps the input 1 ns after the sampling edge with 200 ps edges, and reads the held values at the rising CLKCMP edge (track_hold bench, schematic, folder bank extracted).

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| hold_settling, before (LSB) | 0.085 | 0.162 | 0.144 | 0.042 |
| hold_settling, now (LSB) | 0.093 | 0.184 | 0.158 | 0.047 |
| hold_gain_error, before (%) | 0.200 | -0.199 | 0.186 | 0.100 |
| hold_gain_error, now (%) | 0.289 | -0.158 | 0.216 | 0.267 |
| hold_time_constant, before (ps) | 305 | 418 | 333 | 300 |
| hold_time_constant, now (ps) | 310 | 422 | 334 | 322 |

Open: the hold gain error now rises at every corner and is 0.011 % inside its limit at tt. The coarse comparators' kickback is the part that the old bench did not show. At 1.89 V and -40 C the pending row hold_gain_error_cold_high_supply moves from 0.60 to 0.69 % at ss_cold and from 0.85 to 1.04 % at ff_hot.
