# Nominal transition error, attempt 1: averaging at R_A = R_L/2

The first network joined neighbouring preamp outputs with R_A = R_L/2 (res_high_po 1.41 x 17.4 um against loads of 1.41 x 36 um, the loads 20 % longer than before to make up the gain the averaging takes). The dummies cross at x = -4 and -12 (68 and 76), and the termination was sized by a sweep of the static chain with nominal devices over transitions 1 to 17 at tt, ss_cold, ff_hot and ss_hot: 7.15 um between P0 and the inner dummy, 19.85 um between the dummies and a 178.3 um shunt across the outer dummy.

Before this the sweep had tried two outer resistors alone with the outer dummy at -8 (worst transition 0.174 LSB over the three corners tt, ss_cold and ff_hot) and the same with the shunt (0.148 LSB over four corners). Those runs used the static chain of the offset bench with a shorter input ramp and no comparators, so they are not figures of this row.

The change against the committed spice/preamp_array.spice and spice/preamp.spice:

```diff
-xload_p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=31
+xload_p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=36      (preamp and dummy loads)
-xavg_p0p P0P P1P VSS sky130_fd_pr__res_high_po w=1.41 l=31
+xavg_p0p P0P P1P VSS sky130_fd_pr__res_high_po w=1.41 l=17.4    (all 32 averaging resistors)
-xend_low0_p0p low0P P0P VSS sky130_fd_pr__res_high_po w=1.41 l=18.7
+xend_low0_p0p low0P P0P VSS sky130_fd_pr__res_high_po w=1.41 l=7.15
-xend_low1_low0p low1P low0P VSS sky130_fd_pr__res_high_po w=1.41 l=50.5
+xend_low1_low0p low1P low0P VSS sky130_fd_pr__res_high_po w=1.41 l=19.85
-xend_low1_shunt low1P low1N VSS sky130_fd_pr__res_high_po w=1.41 l=338
+xend_low1_shunt low1P low1N VSS sky130_fd_pr__res_high_po w=1.41 l=178.3
```

and the same at the high end. Command:

```
signoff sim signoff/fold_adc.toml offset preamp bandwidth --corner tt,ss_hot,ss_cold,ff_hot --samples 0
```

## Figures

Schematic, folder bank extracted, nominal devices, mid trim.

| Corner | transition_max_lsb | end_crossing_max_lsb | crossing_rms_lsb |
|---|---|---|---|
| tt | 0.042 | 0.003 | 0.019 |
| ss_hot | 0.070 | 0.085 | 0.033 |
| ss_cold | 0.125 | 0.049 | 0.058 |
| ff_hot | 0.125 | 0.069 | 0.062 |

The row misses at ss_cold and ff_hot. At ff_hot the chain without the network already reads 0.109 LSB, from the ladder's full-scale error at mid trim (P0 +0.06 LSB, P16 -0.06 LSB) and the ring's interpolation pattern (about +-0.04 LSB with a period of 4 LSB). At ss_cold the network adds about -0.08 LSB around transition 5, because the preamps' transfer is narrowest there. The same run put the upper input devices of saturated preamps in triode at ss_hot and 1.71 V (input_margin_mv -75 mV), so this network was not kept.
