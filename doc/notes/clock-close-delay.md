# Close delay followed the resistor and capacitor corners

Seen: the switches closed 1.08 to 1.10 ns after the comparator clock at ss_cold and ss_hot, against 0.61 ns at ff_hot and 0.55 ns at ff, -40 C, 1.89 V, which left 3.97 ns of track phase at ss_cold.

Cause: res_high_po and the MIM capacitor move the RC delay by a factor of 1.7 between their high and low corners, and the ss corners take the high ones, while the comparators follow the MOS corner only.

Fix: four inverters at L=0.42 in place of the RC. The margin is now 0.56 ns at ff_hot, 0.76 ns at ss_cold and 0.83 ns at ss_hot, the same at either resistor and capacitor corner, and the track phase is 4.3 ns at ss_cold (clock_gen bench, schematic).
