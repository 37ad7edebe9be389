# Comparator offset of 10 to 13 mV

Seen: the first cut (strong-arm with an input pair of W=4 L=0.15) had 13.2 mV sigma of offset at tt, which the 2.1 to 3.3 V/V slopes of the fine signals make 0.29 to 0.4 LSB at the input, against 0.1 LSB.

Cause: each input device has 6.9 mV of threshold sigma at L=0.15, and the latch NMOS add theirs with a weight of 0.27 at a 1.1 V common mode (0.61 at 1.45 V). Gate-shift sensitivities give 10.3 mV at 1.1 V and 12.1 mV at 1.45 V.

Fix: a static preamp now drives the strong-arm: an NMOS pair of W=6 L=0.75 on 26 kOhm res_high_po loads, with a tail of about 33 uA mirrored from a resistor reference in the cell (gain 5.8 at tt). The latch terms are divided by the gain, and the pair's 4.5 um2 sets the offset: 2.37 mV sigma at 1.1 V, 2.39 mV at 1.0 V and 2.79 mV at 1.45 V through 7.2 kOhm (comparator bench, 24 fixed-seed samples at tt).
