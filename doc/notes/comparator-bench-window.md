# Comparator bench void on mismatch samples

Seen: with mismatch on, 23 of 24 runs of the comparator bench were void, and several of the flips that were found sat on the edges of the +-12 mV ramp.

Cause: the ramp covered less than one sigma of the first cut, and the 1 mV decision cycles assumed a threshold at 0 V, so a sample with any offset never changed state there and those measures found nothing.

Fix: the bench now runs a coarse ramp of +-17 mV in 1 mV steps, a fine ramp of +-1 mV in 0.1 mV steps about the coarse result, and then the decision cycles 1 mV either side of the threshold just found, 64 cycles in all against 105. A flip in the first ramp decision, or none, fails the measure, so a threshold outside the window voids the run.
