# Larger strong-arm too slow at ss_cold

Seen: a strong-arm with an input pair of W=9 L=0.5 and latch NMOS of W=8 decided a 1 mV input in 680 ps at a 1.1 V common mode and in 727 ps at 1.0 V (ss_cold), and its offset sigma was still about 3.0 mV (gate-shift sensitivities at tt).

Cause: the regeneration current of a strong-arm flows through the input pair, so the long channel that lowers the pair's mismatch also slows the latch. The latch NMOS still entered the offset with a weight of 0.26, because the pair's gain before regeneration stays low at 1.1 V.

Fix: the long-channel pair moved into a static preamp ahead of a short-channel strong-arm (comparator-offset.md).
