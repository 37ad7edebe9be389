# Track-and-hold full-scale step 0.9 LSB short at ss

Seen: after one track phase, a 0.92 V differential step was held 0.83 LSB short at ss_hot and 0.89 LSB short at ss_cold, against 0.25 LSB. In the step bench at ss_hot the converter read 62 and 1 for code centres 63.5 and 0.5.

Cause: the 40/0.35 lvt NMOS and 60/0.35 lvt PMOS gates settled into about 2.8 pF with a time constant of 0.85 ns, and the RC close delay left 3.97 ns of track at ss_cold. The preamp input devices (W=63 L=0.5) made up most of that load.

Fix: the gates are 1.5 times wider (60 and 90 um), the preamp input devices went to W=44 L=0.35 (15 um2, a third of the gate area), and the close delay is made of gate delays (clock-close-delay.md). settle_lsb is 0.15 at ss_hot, 0.14 at ss_cold and 0.08 at tt, and the step bench reads 0 and 63 at ss_hot (schematic, folder bank extracted). A bootstrapped NMOS switch settled the step to 0.02 LSB but was not kept: the specification asks for complementary transmission gates, and its boost node took a PMOS to 2.07 V.
