# Trim conversions need their 2 ns of track phase

Seen: with the first clock edge of each trim conversion moved from 2 ns to 0.5 ns after the operating point (and the read moved with it), the part trimmed to the same code but its first transition moved from 0.816 to 0.832 LSB and its full-scale error from 0.367 to 0.336 LSB (trim bench, ff_hot, 85 C, 1.71 V, folder bank extracted).

Cause: the circuit is not at rest during the first 2 ns, although every source is constant there. We did not find which node relaxes. The same change in the offset bench, whose comparators sit in reset until the first edge, left all 64 thresholds of three samples and the nominal part unchanged.

Fix: the trim bench keeps the edge at 2 ns. The offset bench starts its comparator clock 0.5 ns after the operating point.
