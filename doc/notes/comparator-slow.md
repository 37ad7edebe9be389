# Comparator decision 820 ps at ss_cold

Seen: the comparator took 820 ps to decide a 1 mV input at ss_cold.

Cause: with a NOR SR latch, OUTP rose only after OUTN fell, through two series PMOS, about 200 ps. Regeneration near 0.8 V at 1.71 V and -40 C is slow as well.

Fix: two inverters drive a NAND SR latch, and the latch and reset devices were resized. The decision now takes 533 to 600 ps at ss_cold and 328 ps at tt, inside the 0.79 ns between the comparator clock and the switches closing (comparator and clock_gen benches).
