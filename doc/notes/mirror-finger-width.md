# Mirror ratios off by 15 %

Seen: mirrors ratioed by finger width (NMOS 3.75 against 3 um fingers, PMOS 3.2 against 4 um) gave 28.8 uA where 25 uA was meant, and 23.6 uA where 20 uA was meant.

Cause: the kit's models change their parameter set with the finger width, so two devices of different finger widths do not scale with W.

Fix: every mirror on a shared gate line uses the same finger width and sets its ratio by the finger count. The bias currents are now within 0.5 % (ladder bench, tt). The same rule holds for the folder tails against NFOLD.
