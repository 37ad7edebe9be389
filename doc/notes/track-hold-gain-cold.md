# Hold gain error 0.6 to 0.85 % at -40 C and 1.89 V

Seen: with the gates sized to settle a full-scale step, the hold gain error is -0.20 to +0.20 % at the four corners of the limits but +0.85 % at ff and +0.60 % at ss when the supply is 1.89 V and the temperature -40 C (track_hold bench, row hold_gain_error_cold_high_supply, schematic).

Cause: the preamp gates on the hold node change from about 0.3 pF to 1.5 pF over the input range, as the input devices turn on past their taps, so the pedestal of the gates and their dummies moves the two ends of the range by different amounts. The net pedestal is the difference of the NMOS and PMOS channel charges, which shift apart with supply and temperature.

Tried: dummy ratios (NMOS/PMOS) of 0.57/0.57, 0.62/0.52 and 0.52/0.62; hold capacitors of 1.1 and 1.5 pF with gates 1.75 and 2 times the first cut; PHI and PHIB drivers at 0.5, 0.7 and 2.5 times their width. The spread between ss_hot and ff at -40 C stayed between 1.0 and 1.5 % in every case, because it scales with the ratio of gate width to hold capacitance, which settling fixes.

Outcome: the dummies (NMOS 0.605, PMOS 0.535 of the gate) centre the four locked corners, and the row stands in signoff/pending with its figures. The trim is taken at 27 C, and the row trimmed_full_scale, which covers ff at -40 C and 1.89 V, is met.
