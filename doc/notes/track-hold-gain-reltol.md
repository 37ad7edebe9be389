# Hold gain error moves with the time steps

Seen: at tt the track_hold deck gives hold_gain_error = 0.289348 % with the bench's reltol = 1e-4, and 0.294348 % with reltol = 1e-6 (track_hold bench, tt, folder bank extracted by Magic). Reversing the order of the bank's devices in Magic's netlist moved the figure to 0.289435 %, and merging the bank's fingers moved it to 0.287880 %. At reltol = 1e-6 the merged bank gives 0.294359 %.

Cause: the gain error comes from held values near 0.46 V, which reltol = 1e-4 holds to about 46 uV. Over the 0.92 V span that is 0.005 %, half the row's margin at tt, so any change to the time steps moves the figure by a visible amount.

Fix: none yet. Changes that alter the time steps of the track_hold deck cannot be judged on this row at reltol = 1e-4. At reltol = 1e-6 the deck took 17,422 Newton iterations against 5,849, and 197 s of CPU against 56 s.
