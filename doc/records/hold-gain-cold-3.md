# Hold gain error at 1.89 V and -40 C, attempt 3: switch drive edges

The PHI and PHIB output inverters of spice/clock_gen.spice were resized to 0.5, 0.7 and 2.5 times their width, which makes the switch gate edges slower or faster. A slower edge lets more of the channel charge return to the source before the switch opens.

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
| drivers as built | +0.60 | +0.85 | -0.20 | 1.05 |
| drivers 0.5 times | +0.18 | +0.25 | -0.47 | 0.72 |
| drivers 0.7 times | +0.41 | +0.55 | -0.31 | 0.86 |
| drivers 2.5 times | +1.01 | +1.13 | +0.02 | 1.11 |

Slower edges shrink the spread (0.72 % at half width) and meet the cold row at half width, but take ss_hot to -0.47 %, outside the locked row hold_gain_error. The spread stays above the 0.6 % that both rows need together, and a slower gate edge also moves the sampling instant with the signal, so this was not taken.

## Changes

drivers 0.5 times:

```diff
diff --git a/spice/clock_gen.spice b/spice/clock_gen.spice
index 9c7af2a..5e93860 100644
--- a/spice/clock_gen.spice
+++ b/spice/clock_gen.spice
@@ -25,14 +25,14 @@ xnorp2 track CLK stack VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd
 * PHI DRIVER
 xan track_b track VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
 xap track_b track VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
-xphin PHI track_b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=1.12 ps=9.72
-xphip PHI track_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=1.12 ps=17.72
+xphin PHI track_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.56 as=0.86 pd=0.56 ps=4.86
+xphip PHI track_b VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=0.56 ps=8.86
 
 * PHIB DRIVER
 * The always-on transmission gate stands in for the extra inverter of the PHI path, which
 * keeps the PHIB rise within 25 ps of the PHI fall at every corner.
 xtgn track_d VDD track VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
 xtgp track_d VSS track VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
-xphibn PHIB track_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=1.12 ps=9.72
-xphibp PHIB track_d VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=1.12 ps=17.72
+xphibn PHIB track_d VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.56 as=0.86 pd=0.56 ps=4.86
+xphibp PHIB track_d VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=0.56 ps=8.86
 .ends
```

drivers 0.7 times:

```diff
diff --git a/spice/clock_gen.spice b/spice/clock_gen.spice
index 9c7af2a..7799672 100644
--- a/spice/clock_gen.spice
+++ b/spice/clock_gen.spice
@@ -25,14 +25,14 @@ xnorp2 track CLK stack VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd
 * PHI DRIVER
 xan track_b track VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
 xap track_b track VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
-xphin PHI track_b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=1.12 ps=9.72
-xphip PHI track_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=1.12 ps=17.72
+xphin PHI track_b VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=4 ad=0.784 as=1.204 pd=0.784 ps=6.804
+xphip PHI track_b VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=4 ad=1.568 as=2.408 pd=0.784 ps=12.4
 
 * PHIB DRIVER
 * The always-on transmission gate stands in for the extra inverter of the PHI path, which
 * keeps the PHIB rise within 25 ps of the PHI fall at every corner.
 xtgn track_d VDD track VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
 xtgp track_d VSS track VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
-xphibn PHIB track_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=1.12 ps=9.72
-xphibp PHIB track_d VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=1.12 ps=17.72
+xphibn PHIB track_d VSS VSS sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=4 ad=0.784 as=1.204 pd=0.784 ps=6.804
+xphibp PHIB track_d VDD VDD sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=4 ad=1.568 as=2.408 pd=0.784 ps=12.4
 .ends
```

drivers 2.5 times:

```diff
diff --git a/spice/clock_gen.spice b/spice/clock_gen.spice
index 9c7af2a..062e79d 100644
--- a/spice/clock_gen.spice
+++ b/spice/clock_gen.spice
@@ -25,14 +25,14 @@ xnorp2 track CLK stack VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd
 * PHI DRIVER
 xan track_b track VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
 xap track_b track VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
-xphin PHI track_b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=1.12 ps=9.72
-xphip PHI track_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=1.12 ps=17.72
+xphin PHI track_b VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.8 as=4.3 pd=2.8 ps=24.3
+xphip PHI track_b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.6 as=8.6 pd=2.8 ps=44.3
 
 * PHIB DRIVER
 * The always-on transmission gate stands in for the extra inverter of the PHI path, which
 * keeps the PHIB rise within 25 ps of the PHI fall at every corner.
 xtgn track_d VDD track VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
 xtgp track_d VSS track VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
-xphibn PHIB track_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=1.12 ps=9.72
-xphibp PHIB track_d VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=1.12 ps=17.72
+xphibn PHIB track_d VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.8 as=4.3 pd=2.8 ps=24.3
+xphibp PHIB track_d VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.6 as=8.6 pd=2.8 ps=44.3
 .ends
```
