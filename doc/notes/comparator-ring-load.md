# Comparator preamp slows the ring

Seen: with a preamp pair of W=7 L=0.75, the bandwidth row fell from 118.2 MHz to 104.7 MHz at ss_hot (bandwidth bench with the extracted folder bank, first cut and preamp cell on the same tree).

Cause: the strong-arm pair of the first cut is off in reset and showed about 3 fF at each input, while the preamp pair conducts all the time and put 39 fF (differential, ss_hot) on every ring node.

Fix: the pair went to W=6 (4.5 um2, 32 fF at ss_hot), which gives 106.8 MHz at ss_hot and 120.7 MHz at ss_cold for about 0.2 mV more offset sigma. Cross-coupled devices that cancel the pair's gate-drain capacitance saved another 6 fF but moved the preamp output pole from 473 MHz to 341 MHz at ss_hot, so they were left out.
