# Whole-converter runs at trtol 1

Seen: every whole-converter run logged "Reducing trtol to 1 for xspice 'A' devices", and a quarter of its time points were rejected (ramp bench, tt, schematic: 15,179 points, 3,640 rejected, 55,498 Newton iterations).

Cause: ngspice lowers trtol from 7 to 1 for the whole circuit as soon as one XSPICE device is present, and the back end's bridges and d_cosim are XSPICE devices. An `.options trtol` line does not override it.

Fix: the decks set `set xtrtol=3` in the control block before `run`, which ngspice takes as the trtol of a circuit with XSPICE devices. Values of 5 and 7 are too coarse for the coarse comparators (see coarse-comparator-time-step.md).
