# Extrapolating dummies of one preamp's size

The first extrapolating dummy kept one preamp's gate area on the hold nodes: a pair set of two thirds on the end taps and a crossed set of one third one tap in, with the load of a preamp. Its output crosses at x = -4, but at a third of a preamp's gain, and no choice of outer resistors terminated the network with it. P0 stayed more than 2 LSB off at tt and ss_cold (schematic, folder bank extracted, in the sizing sweep of averaging-end-shift.md).

A dummy must look like a preamp at x = -4 behind the same load: the same gain and the same common mode. With resistive loads a set that adds to the gain also adds to the common-mode drop, and a crossed set that shifts the crossing takes gain away. The dummy therefore keeps a full preamp on the input and adds its 4 or 12 LSB from a second pair set that sits on the ladder only (end tap against a tap further in), so the hold nodes see the same gates as before. That set's tail current is put back into the outputs by two PMOS sources mirrored from a replica tail, so the loads carry one preamp's current.
