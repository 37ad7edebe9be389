# Hold gain error at 1.89 V and -40 C, attempt 1: dummy ratios

The NMOS and PMOS dummies of spice/track_hold.spice were resized together on both sides, with their junction areas and perimeters scaled with the width. The design as built has the NMOS dummy at 0.605 and the PMOS dummy at 0.535 of its switch.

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
| NMOS 0.605, PMOS 0.535 (as built) | +0.60 | +0.85 | -0.20 | 1.05 |
| NMOS 0.57, PMOS 0.57 | +0.62 | +0.70 | -0.35 | 1.05 |
| NMOS 0.62, PMOS 0.52 | +0.60 | +0.92 | -0.13 | 1.05 |
| NMOS 0.52, PMOS 0.62 | +0.65 | +0.51 | -0.56 | 1.21 |

A larger PMOS share lowers the ff case but pulls ss_hot further negative, and the reverse raises ff. The spread stays at 1.05 % or more, so no dummy ratio brings all three cases within 0.3 %.

## Changes

NMOS 0.57, PMOS 0.57:

```diff
diff --git a/spice/track_hold.spice b/spice/track_hold.spice
index 8707444..68cbf1e 100644
--- a/spice/track_hold.spice
+++ b/spice/track_hold.spice
@@ -5,14 +5,14 @@
 * and the PMOS dummy 0.535, which centres the hold gain error over the corners.
 xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 1.5 times the first cut, so a full-scale step settles
 xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
-xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
+xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=34.2 l=0.35 nf=4 ad=4.959 as=7.438 pd=35.29 ps=52.94
+xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=51.3 l=0.35 nf=6 ad=7.439 as=9.918 pd=53.15 ps=70.87
 xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4   $ 0.75 pF, the preamp gates add 0.3 to 1.5 pF more
 
 * NEGATIVE SIDE
 xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
 xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4
-xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
+xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=34.2 l=0.35 nf=4 ad=4.959 as=7.438 pd=35.29 ps=52.94
+xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=51.3 l=0.35 nf=6 ad=7.439 as=9.918 pd=53.15 ps=70.87
 xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
 .ends
```

NMOS 0.62, PMOS 0.52:

```diff
diff --git a/spice/track_hold.spice b/spice/track_hold.spice
index 8707444..fbc6fb3 100644
--- a/spice/track_hold.spice
+++ b/spice/track_hold.spice
@@ -5,14 +5,14 @@
 * and the PMOS dummy 0.535, which centres the hold gain error over the corners.
 xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 1.5 times the first cut, so a full-scale step settles
 xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
-xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
+xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=37.2 l=0.35 nf=4 ad=5.393 as=8.091 pd=38.39 ps=57.58
+xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=46.8 l=0.35 nf=6 ad=6.786 as=9.048 pd=48.49 ps=64.65
 xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4   $ 0.75 pF, the preamp gates add 0.3 to 1.5 pF more
 
 * NEGATIVE SIDE
 xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
 xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4
-xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
+xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=37.2 l=0.35 nf=4 ad=5.393 as=8.091 pd=38.39 ps=57.58
+xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=46.8 l=0.35 nf=6 ad=6.786 as=9.048 pd=48.49 ps=64.65
 xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
 .ends
```

NMOS 0.52, PMOS 0.62:

```diff
diff --git a/spice/track_hold.spice b/spice/track_hold.spice
index 8707444..237033d 100644
--- a/spice/track_hold.spice
+++ b/spice/track_hold.spice
@@ -5,14 +5,14 @@
 * and the PMOS dummy 0.535, which centres the hold gain error over the corners.
 xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 1.5 times the first cut, so a full-scale step settles
 xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
-xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
+xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=31.2 l=0.35 nf=4 ad=4.524 as=6.786 pd=32.2 ps=48.3
+xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=55.8 l=0.35 nf=6 ad=8.091 as=10.79 pd=57.82 ps=77.09
 xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4   $ 0.75 pF, the preamp gates add 0.3 to 1.5 pF more
 
 * NEGATIVE SIDE
 xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
 xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4
-xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=36.3 l=0.35 nf=4 ad=5.263 as=7.895 pd=37.46 ps=56.19
-xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=48.15 l=0.35 nf=6 ad=6.982 as=9.309 pd=49.89 ps=66.52
+xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=31.2 l=0.35 nf=4 ad=4.524 as=6.786 pd=32.2 ps=48.3
+xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=55.8 l=0.35 nf=6 ad=8.091 as=10.79 pd=57.82 ps=77.09
 xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
 .ends
```
