# Nominal transition error, attempt 2: R_A = R_L with loads 10 % longer

The averaging resistors were made equal to the loads (R_A = R_L), which costs less gain, and the loads were 10 % longer than before (1.41 x 33 um) instead of 20 %. The termination was sized again by the same sweep as in attempt 1: 19.4 um between P0 and the inner dummy, 47.9 um between the dummies and a 234 um shunt across the outer dummy. The dummies cross at -4 and -12.

The change against the committed spice/preamp_array.spice and spice/preamp.spice:

```diff
-... res_high_po w=1.41 l=31      (preamp and dummy loads, 32 averaging resistors)
+... res_high_po w=1.41 l=33
-xend_low0_p0p low0P P0P VSS sky130_fd_pr__res_high_po w=1.41 l=18.7
+xend_low0_p0p low0P P0P VSS sky130_fd_pr__res_high_po w=1.41 l=19.4
-xend_low1_low0p low1P low0P VSS sky130_fd_pr__res_high_po w=1.41 l=50.5
+xend_low1_low0p low1P low0P VSS sky130_fd_pr__res_high_po w=1.41 l=47.9
-xend_low1_shunt low1P low1N VSS sky130_fd_pr__res_high_po w=1.41 l=338
+xend_low1_shunt low1P low1N VSS sky130_fd_pr__res_high_po w=1.41 l=234
```

and the same at the high end. Command:

```
signoff sim signoff/fold_adc.toml offset preamp bandwidth --corner tt,ss_hot,ss_cold,ff_hot --samples 0
```

## Figures

Schematic, folder bank extracted, nominal devices, mid trim.

| Corner | transition_max_lsb | end_crossing_max_lsb | crossing_rms_lsb |
|---|---|---|---|
| tt | 0.045 | 0.060 | 0.021 |
| ss_hot | 0.105 | 0.150 | 0.046 |
| ss_cold | 0.108 | 0.100 | 0.039 |
| ff_hot | 0.115 | 0.004 | 0.052 |

The termination's own error fell to about 0.05 LSB, and the row now misses by 0.005 to 0.015 LSB at three corners, where the ladder's full-scale error at mid trim (P0 -0.085 LSB at ss_hot, +0.06 LSB at ff_hot) and the interpolation pattern set the figure. The saturated preamps' upper input devices were still in triode at ss_hot (input_margin_mv -58 mV), so the loads were shortened once more.
