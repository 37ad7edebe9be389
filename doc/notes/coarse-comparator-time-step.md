# Coarse comparator decision set by the time step

Seen: with trtol at 7 the ramp at tt read codes 0 for x = 1.5 and 2.5 (ramp bench, tt, schematic). The held input and every folder output were within 0.03 LSB of the trtol 1 run, but coarse0 decided low for p0 at +25, +90 and +150 mV and only turned at +210 mV. At trtol 5 it decided low once, at +25 mV.

Cause: the strong-arm of the coarse comparator has no preamp, and its latch nodes start with a small imbalance towards latch_n before the input pair takes over. At trtol 1 the regeneration is integrated in steps of about 12 ps and the input wins after 250 ps. At trtol 7 the steps are about 50 ps and the early imbalance is carried into the latch. The charges on the latch nodes are below chgtol (1e-14 C), so their truncation error is judged against chgtol and not against their own charge.

Fix: the whole-converter decks run at trtol 3, where the steps through the regeneration are about 30 ps. Every coarse0 decision of a 60 ns slice of the ramp and every code of the full ramp match the trtol 1 run. Note that the latch differential early in the regeneration still differs by up to a quarter between trtol 1 and 3, so a coarse decision within a few mV of its threshold can depend on the time step. We checked trtol 7 with chgtol lowered to 1e-15 as well. It also decides correctly but saves less (30 % of the iterations of the slice, against 33 % at trtol 3).
