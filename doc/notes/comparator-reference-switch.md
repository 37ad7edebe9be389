# Reference switch of 1 um moved the preamp tail by 2.9 %

Seen: with a PMOS of w=1 um in series with the comparator's reference resistor, the preamp tail current fell by 2.9 % at ss, -40 C, 1.71 V and by 2.5 % at ff_hot, against a bound of well under 2 %.

Cause: the reference resistor sees only VDD minus the diode voltage, about 1 V at ss, -40 C, so a few mV across the switch already move the current. A minimum-length PMOS of 1 um has several kOhm at 1.71 V and -40 C.

Fix: the switch is w=8 um in two fingers. The tail current now moves by 0.31 % at ss, -40 C and by 0.30 % at ff_hot (operating point of one comparator beside the unswitched cell). With EN low the switch leaked 0.23 uA per comparator at ff_hot, where the logic of the cell leaked another 0.32 uA, with the comparators held evaluating. Since the clock gate holds them in reset while EN is low, one comparator draws 14.6 nA at tt, where the 1 uA power-down bound applies, and 0.47 uA at ff_hot (`make power-down-blocks`, comparator_off bench).
