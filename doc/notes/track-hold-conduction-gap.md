# Track-and-hold 7.5 LSB short at ss_cold

Seen: a full-scale step settled 7.5 LSB short of its final value at ss_cold.

Cause: near 1.05 V the lvt NMOS switch is weak and the body effect raises the threshold of a plain pfet_01v8, so the transmission gate reached 2.5 kOhm.

Fix: pfet_01v8_lvt switches, 60/0.35. The worst on-resistance is 220 Ohm at ss_cold (track_hold bench, schematic, with a preamp load of the first sizing).
