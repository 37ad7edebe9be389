# Track-and-hold time constant over 0.9 ns at ss_hot

Seen: with the real preamp input devices (lvt W=63 L=0.5) as the load, the track time constant was 905 ps at ss_hot and 840 ps at ss_cold, against the 0.9 ns budget. The track_hold bench had been loaded with the first sizing of the preamp inputs (W=54 L=0.3), about half the gate area, and showed 613 ps.

Cause: the preamp inputs grew to L=0.5 for tail headroom, which doubled the gate capacitance on the hold nodes, and the bench's load did not follow.

Fix: the bench loads the hold nodes with 21 copies of the preamp's own input device, and the hold capacitors went from 1 pF to 0.75 pF. The time constant is now 851 ps at ss_hot and 786 ps at ss_cold, and the hold gain error -0.04 to +0.12 % (track_hold bench, `signoff sim signoff/fold_adc.toml track_hold`, four corners, schematic). The whole-converter benches always had the real preamps.
