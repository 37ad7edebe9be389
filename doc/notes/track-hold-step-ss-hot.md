# Hold settling worse with the real preamps

Seen: the track_hold bench, loaded by 21 copies of the preamp input device with their tails held at 0.3 V, settled a full-scale step to 0.15 LSB at ss_hot. With the real static chain as the load the same gates left 0.36 LSB.

Cause: after a full-scale step the preamp tails slew for about 3 ns, and each input device turns on or off as the input passes its tap. Its channel charge is drawn through the switch while tracking and from the floating hold node while holding. The copies had fixed tails and showed neither.

Fix: the track_hold bench now drives the real static chain (benches/chain.inc), and the preamp input devices went from W=63 to W=44 at L=0.35, which lowers both the charge and the tail capacitance. settle_lsb is 0.15 at ss_hot with the real chain.
