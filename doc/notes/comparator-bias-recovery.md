# Comparator preamp bias takes 10 ns to recover after EN

Seen: after EN rises, the fine comparator's preamp tail current comes within 1 % of its final value 11.0 ns later at tt and 9.6 ns later at ff_hot (comparator_off bench, CLK stopped low). The bias node itself reaches 90 % of its 0.70 V at tt after 4.8 ns, and the tail current follows it late because it grows with the square of the overdrive.

Cause: with EN low, bias is held at VSS, so it must be charged again from zero. The node carries the gates of the diode and of the tail (25 um2 of gate at L=1), about 85 fF, and the only charging path is the reference resistor, about 10 uA. The node is not small, because the tail is a wide long-channel device for headroom and matching.

Fix: none applied. The comparator works within about two clock periods of EN, which meets the converter's own requirement of a few cycles, but not a recovery of a few ns. Two ways would shorten it, and both cost something:

- a coupling capacitor of about 40 fF from a rising copy of EN to bias, which lands the node near its final value at once, but couples supply noise into the tail while the converter runs;
- a short pull-up pulse on bias from a delayed copy of EN, which adds a delay line to each of the 16 comparators.

An overshoot of bias settles quickly, because the diode then sinks much more than its bias current, so either fix can be sized to land above the final value at every corner.
