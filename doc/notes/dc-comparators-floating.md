# Comparators in reset slow a DC sweep

Seen: with the 22 comparators held in reset as loads, a DC sweep of the static chain needed gmin stepping at every point.

Cause: in reset the strong-arm's tail is off and the source node of its input pair floats, so the DC matrix is close to singular.

Fix: the DC and slow-ramp benches leave the comparators out, since they draw no DC current. The bandwidth bench keeps them, held in reset, as the AC load.

Later runs showed that the chain needs gmin stepping at every DC sweep point without the comparators as well, because of the HSPICE compatibility mode (dc-sweep-gmin.md). Leaving them out still keeps the matrix of those benches smaller.
