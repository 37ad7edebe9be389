# Hold gain error 0.6 to 0.85 % at -40 C and 1.89 V

Seen: with the gates sized to settle a full-scale step, the hold gain error is -0.20 to +0.20 % at the four corners of the limits but +0.85 % at ff and +0.60 % at ss when the supply is 1.89 V and the temperature -40 C (track_hold bench, row hold_gain_error_cold_high_supply, schematic).

Cause: the preamp gates on the hold node change from about 0.3 pF to 1.5 pF over the input range, as the input devices turn on past their taps, so the pedestal of the gates and their dummies moves the two ends of the range by different amounts. The net pedestal is the difference of the NMOS and PMOS channel charges, which shift apart with supply and temperature.

Tried: three attempts, each kept as a record with its diff, command and figures (doc/records/hold-gain-cold-1.md to -3.md): dummy ratios, larger hold capacitors with wider gates, and slower or faster switch drive edges. The spread from ss_hot to ff at -40 C and 1.89 V was 1.05 to 1.21 % for the dummies and capacitors. Half-width drivers shrank it to 0.72 % and met the cold row, but took ss_hot to -0.47 %, outside the locked row hold_gain_error. Both rows together need a spread under 0.6 %.

Outcome: the dummies (NMOS 0.605, PMOS 0.535 of the gate) centre the four locked corners, and the row stands in signoff/pending with its figures and its out_of_reach records. The trim is taken at 27 C, and the row trimmed_full_scale, which covers ff at -40 C and 1.89 V, is met.
