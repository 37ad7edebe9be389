# Coarse comparator kickback on the fine signals

The six coarse comparators sit directly on preamp outputs, so their strong-arm input pairs kick those nodes when CLKCMP rises. The folders carry part of that charge onto the fine signals s0 to s15, and an averaging network between neighbouring preamp outputs will spread it further. The step bench measures it at every corner that it runs, in a static chain of its own after the conversion (benches/kickback.py), because a second whole-converter run with the coarse clock held would double the bench.

The deck is the static chain of the offset bench (chain.inc and direct_input.inc, mid trim, 50 Ohm source) at a DC input of x = 8.5, the code centre next to the coarse threshold at x = 8. The 16 fine comparators sit on s0 to s15 and the six coarse comparators on p0, p2, p6, p10, p14 and p16, as in fold_adc.spice. Each group has its own clock through 50 Ohm with 100 ps edges and its share of the 50 fF clock wire. The SR latches start from .ic, and the run covers two evaluations, of which only the second is read. The deck is run twice, once with the coarse clock running and once with it held low (reset).

Each fine signal is read at its own comparator's decision instant, the first time after the edge that the latch nodes are half a supply apart, and taken relative to the operating point. The difference between the two runs is the coarse comparators' kickback. It is referred to the input through the shallower of the slopes of s8 and s9 between two operating points at x = 8 and x = 9.

| Figure | Meaning | tt |
|---|---|---|
| kickback_fine_max_mv | largest change of a fine signal caused by the coarse comparators | 2.73 mV |
| kickback_fine_rms_mv | rms of that change over the 16 signals | 0.75 mV |
| kickback_fine_max_lsb | the largest change over the slope | 0.061 LSB |
| kickback_fine_rms_lsb | the rms change over the slope | 0.017 LSB |
| kickback_held_max_mv | largest disturbance with the coarse comparators held, the fine comparators' own kickback | 11.0 mV |
| kickback_slope_mv_per_lsb | slope used for the referral | 44.6 mV/LSB |

These are the schematic netlists with the folder bank extracted, without the averaging network. The largest change is on s8 (-2.2 mV against +0.6 mV held), the signal that crosses next to the coarse threshold. A third evaluation gave the same figures within a few uV, so two are enough.

The deck uses the default reltol and a 100 ps maximum step. With reltol 1e-4 and a 10 ps step it gives 2.89 mV, 0.80 mV rms and 11.3 mV held, so the bench reads about 6 % low. It took 29 CPU seconds at tt on a loaded machine (kickback_cpu_seconds), of which about 5 s is reading the kit's models and four operating points at source stepping take about 6 s.
