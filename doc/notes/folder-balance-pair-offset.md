# Folders F1 to F3 shifted by 0.85 LSB

Seen: with folder pairs of W=6.4 L=1.6 (Vov 0.3 V), the crossings of F1 to F3 sat a constant 0.85 LSB away from ideal while F0 was exact.

Cause: a driven pair 16 LSB from its crossing still passed about 7 % of its current to the far side, because the preamp output saturates at a few hundred mV. The fully steered fifth pair, whose gates are tied to the rails, leaks nothing, so the three four-pair folders were unbalanced against F0.

Fix: folder pairs of W=12 L=1 (Vov about 0.17 V), which steer fully within the preamp swing. The leak is under 1 % and the error went below 0.03 LSB (folder_bank bench, tt, schematic).
