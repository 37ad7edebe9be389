# Hold gain error at 1.89 V and -40 C, attempt 2: larger hold capacitors

The hold capacitors were raised to 1.1 and 1.5 pF (cap_mim_m3_1 squares of 23.49 and 27.39 um), and the switches and dummies were widened to 1.75 and 2 times the first cut (NMOS 40, PMOS 60 um), so the track time constant stays near its value. The preamp gates add 0.3 to 1.5 pF to each hold node at any capacitor size.

The diffs below were applied to commit 7c9d4e3, one at a time, and each was run with

```
signoff sim signoff/fold_adc.toml track_hold --corner ss_cold,ff_hot --at vdd=1.89 --at temp=-40 --samples 0
signoff sim signoff/fold_adc.toml track_hold --corner ss_hot --samples 0
```

The figure is gain_error_pct of the track_hold bench (schematic, folder bank extracted). The
row hold_gain_error_cold_high_supply needs the first two columns within 0.3 %, and the
locked row hold_gain_error needs the third within 0.3 % as well, so a change must bring the
spread of the three under 0.6 % and centre it.

## Figures

| Change | ss, 1.89 V, -40 C (%) | ff, 1.89 V, -40 C (%) | ss_hot, 1.71 V, 85 C (%) | Spread (%) |
|---|---|---|---|---|
| 0.75 pF, gates 1.5 times the first cut (as built) | +0.60 | +0.85 | -0.20 | 1.05 |
| 1.1 pF, gates 1.75 times | +0.69 | +0.98 | -0.13 | 1.11 |
| 1.5 pF, gates 2 times | +0.77 | +1.08 | -0.06 | 1.14 |

The pedestal scales with the ratio of gate width to hold capacitance, and settling a full-scale step fixes that ratio, so the spread does not fall. Both cold cases rise.

## Changes

1.1 pF, gates 1.75 times:

```diff
diff --git a/spice/track_hold.spice b/spice/track_hold.spice
index 8707444..2589841 100644
--- a/spice/track_hold.spice
+++ b/spice/track_hold.spice
@@ -3,16 +3,16 @@
 * The hold node sees the preamp gates, whose capacitance changes several times over the
 * input range, so a pedestal turns into gain error. The NMOS dummy is 0.605 of its switch
 * and the PMOS dummy 0.535, which centres the hold gain error over the corners.
-xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 1.5 times the first cut, so a full-scale step settles
-xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
-xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
-xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4   $ 0.75 pF, the preamp gates add 0.3 to 1.5 pF more
+xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 nf=6 ad=10.15 as=13.53 pd=72.03 ps=96.04   $ 1.5 times the first cut, so a full-scale step settles
+xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=8 ad=15.23 as=19.03 pd=107.7 ps=134.6   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
+xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=42.35 l=0.35 nf=4 ad=6.14 as=9.211 pd=43.7 ps=65.56
+xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=56.18 l=0.35 nf=6 ad=8.146 as=10.86 pd=58.21 ps=77.61
+xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=23.49 l=23.49   $ 0.75 pF, the preamp gates add 0.3 to 1.5 pF more
 
 * NEGATIVE SIDE
-xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
-xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4
-xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
-xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
+xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=70 l=0.35 nf=6 ad=10.15 as=13.53 pd=72.03 ps=96.04
+xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=105 l=0.35 nf=8 ad=15.23 as=19.03 pd=107.7 ps=134.6
+xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=42.35 l=0.35 nf=4 ad=6.14 as=9.211 pd=43.7 ps=65.56
+xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=56.18 l=0.35 nf=6 ad=8.146 as=10.86 pd=58.21 ps=77.61
+xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=23.49 l=23.49
 .ends
```

1.5 pF, gates 2 times:

```diff
diff --git a/spice/track_hold.spice b/spice/track_hold.spice
index 8707444..66f7ac7 100644
--- a/spice/track_hold.spice
+++ b/spice/track_hold.spice
@@ -3,16 +3,16 @@
 * The hold node sees the preamp gates, whose capacitance changes several times over the
 * input range, so a pedestal turns into gain error. The NMOS dummy is 0.605 of its switch
 * and the PMOS dummy 0.535, which centres the hold gain error over the corners.
-xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 1.5 times the first cut, so a full-scale step settles
-xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
-xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
-xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4   $ 0.75 pF, the preamp gates add 0.3 to 1.5 pF more
+xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=6 ad=11.6 as=15.47 pd=82.32 ps=109.8   $ 1.5 times the first cut, so a full-scale step settles
+xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=17.4 as=21.75 pd=123.1 ps=153.9   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
+xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=48.4 l=0.35 nf=4 ad=7.017 as=10.53 pd=49.95 ps=74.92
+xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=64.2 l=0.35 nf=6 ad=9.309 as=12.41 pd=66.52 ps=88.69
+xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=27.44 l=27.44   $ 0.75 pF, the preamp gates add 0.3 to 1.5 pF more
 
 * NEGATIVE SIDE
-xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
-xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4
-xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
-xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
+xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=0.35 nf=6 ad=11.6 as=15.47 pd=82.32 ps=109.8
+xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=8 ad=17.4 as=21.75 pd=123.1 ps=153.9
+xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=48.4 l=0.35 nf=4 ad=7.017 as=10.53 pd=49.95 ps=74.92
+xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=64.2 l=0.35 nf=6 ad=9.309 as=12.41 pd=66.52 ps=88.69
+xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=27.44 l=27.44
 .ends
```
