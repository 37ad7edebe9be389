# Bias lines step when BOOST falls

Seen: with each boost copy switched at its drain onto the line, PTRIM stepped down by 11 to 17 mV when BOOST fell at tt, and cell_gate, cell_drain and NFOLD followed. PTRIM then settled on its own diode with a time constant of about 25 ns, and the fine signals took 175 to 330 ns after EN to settle instead of about 90 ns (bias_wake, mid code, schematic).

Cause: the diode copy's switch has its source on the line (0.67 V), while the feed copy's switch has its source on the copy's low drain, so the diode copy is cut about 0.1 ns before the feed copy. In that time the 600 uA feed copy pulls PTRIM alone. The copies' channel charge, which changes as their drains are cut, goes to the line as well.

Fix: each stage's feed copy and diode copy are now one branch in series, tapped onto the line. The branch carries K times the line current at the line's voltage, so the tap carries no current once the line has landed and opening it moves nothing. The copies' gates are let go before the tap opens, and are pulled off only after it. From 1 ns after BOOST falls PTRIM now stays within 1.2 mV of its final value at tt and 1.5 mV at ss_cold, and the fine signals settle 79 ns after EN at tt.
