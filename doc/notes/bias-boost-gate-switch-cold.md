# Boost copies lose their gates at ss_cold

Seen: at ss_cold (1.71 V, -40 C) NFOLD landed 34 mV above its final value while BOOST was high, and PTRIM crept up by 11 mV over 400 ns of BOOST.

Cause: the NMOS switches that connect the copies' gates to NFOLD (0.81 V) and IBIAS (0.81 V) have about 0.9 V of gate drive there, near their threshold with body effect, so the copies' gates followed the lines through tens of kOhm.

Fix: every gate switch and tap is a transmission gate, and the switches on the lines that sit near 0.8 V are 8 um wide. The boost now lands every line within 1 % of its final value at ss_cold.
