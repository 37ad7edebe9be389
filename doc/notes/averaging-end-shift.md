# Averaging network without a termination

With the averaging resistors joined through the old dummies, which sat on the end taps and crossed at x = 0 and 64 like the end preamps, P0 no longer crossed within 2 LSB of x = 0, and transitions 1 to 3 sat 1.9 LSB high at tt (R_A = R_L/2, schematic with the folder bank extracted, nominal devices). These figures and the ones below come from a sizing sweep that ran the offset bench's static chain on a shorter ramp without comparators, outside the project's benches; the row figures of the built network are in doc/records/nominal-transition-1.md to -3.md. The dummies gave zero at x = 0 while P1 and everything above it were negative, so the network pulled P0 up whatever the resistor values.

The dummies now cross outside the range. Each carries a second set of pairs between the end taps and a tap further in, so its output is that of a preamp 4 or 12 LSB past its crossing, and the outer resistors are sized as a termination. With the new dummies and uniform resistors P0 still sat 0.74 LSB high. Sizing the two outer resistors and a shunt across the outer dummy brought the worst end transition to about 0.05 LSB above what the chain shows without the network, over the four corners.
