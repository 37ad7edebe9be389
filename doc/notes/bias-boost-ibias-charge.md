# IBIAS collapses when BOOST rises

Seen: with the PTRIM feed copy's gate switched onto IBIAS by BOOST, IBIAS fell from 0.77 V to about 0.07 V when BOOST rose, and PTRIM did not move for 25 ns after EN (tt).

Cause: the 40 copies of the feed have about 2 pF of gate, against about 0.2 pF on IBIAS. IBIAS is the only live line when BOOST rises, and its 20 uA needs about 75 ns to charge the empty gates.

Fix: the copies' gate stays on IBIAS while EN is low and while BOOST is high, so it is charged before BOOST rises. It is let go after BOOST and then pulled down slowly by a long, narrow device. IBIAS is still lifted by about 65 mV when the tap closes, as the copies' drains rise, and is back within 1 mV 50 ns after EN at tt. PTRIM follows it and lands 31 ns after EN.
