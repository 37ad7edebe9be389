# Coarse comparator kickback on the fine signals

The six coarse comparators sit directly on preamp outputs, so their strong-arm input pairs kick those nodes when CLKCMP rises. The averaging network spreads that charge to the neighbouring outputs, and the folders carry part of it onto the fine signals s0 to s15. The step bench measures it at every corner that it runs, in a static chain of its own after the conversion (benches/kickback.py), because a second whole-converter run with the coarse clock held would double the bench.

The deck is the static chain of the offset bench (chain.inc and direct_input.inc, mid trim, 50 Ohm source) at a DC input of x = 8.5, the code centre next to the coarse threshold at x = 8. The 16 fine comparators sit on s0 to s15 and the six coarse comparators on p0, p2, p6, p10, p14 and p16, as in fold_adc.spice. Each group has its own clock through 50 Ohm with 100 ps edges and its share of the 50 fF clock wire. The SR latches start from .ic, and the run covers two evaluations, of which only the second is read. The deck is run twice, once with the coarse clock running and once with it held low (reset).

Each fine signal is read at its own comparator's decision instant, the first time after the edge that the latch nodes are half a supply apart, and taken relative to the operating point. The difference between the two runs is the coarse comparators' kickback. It is referred to the input through the shallower of the slopes of s8 and s9 between two operating points at x = 8 and x = 9.

| Figure | Meaning | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| kickback_fine_max_mv | largest change of a fine signal caused by the coarse comparators | 2.46 mV | 0.84 mV | 2.45 mV | 2.70 mV |
| kickback_fine_rms_mv | rms of that change over the 16 signals | 0.69 mV | 0.46 mV | 0.74 mV | 0.78 mV |
| kickback_fine_max_lsb | the largest change over the slope | 0.057 LSB | 0.018 LSB | 0.050 LSB | 0.072 LSB |
| kickback_fine_rms_lsb | the rms change over the slope | 0.016 LSB | 0.010 LSB | 0.015 LSB | 0.021 LSB |
| kickback_held_max_mv | largest disturbance with the coarse comparators held, the fine comparators' own kickback | 11.0 mV | 9.0 mV | 10.6 mV | 5.1 mV |
| kickback_slope_mv_per_lsb | slope used for the referral | 43.3 | 47.7 | 49.0 | 37.3 |

These are from the step bench of the CI run of commit 6532bff (schematic, folder bank extracted, averaging network in place). Before the network (and before the preamps' neutralising capacitors) the same deck gave 2.73 mV (0.061 LSB) largest and 0.75 mV rms at tt, so what reaches the fine signals at the decision instant did not grow with the network. A third evaluation gave the same figures within a few uV, so two are enough.

The deck uses the default reltol and a 100 ps maximum step. Before the network, with reltol 1e-4 and a 10 ps step, it gave 2.89 mV, 0.80 mV rms and 11.3 mV held at tt, so the bench reads about 6 % low. It took 25 to 32 CPU seconds a corner in that CI run (kickback_cpu_seconds), of which about 5 s is reading the kit's models and four operating points at source stepping take about 6 s.
