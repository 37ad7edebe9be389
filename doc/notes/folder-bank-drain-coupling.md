# Folder outputs coupled through the pair drains

Seen: with the first drawn pair cell, whose two halves met at a diffusion break with both drains beside it, Magic found 16 to 20 fF between the P and N output of every folder.

Cause: the drain strips of A and B ran side by side, 0.46 um apart, over both 6 um fingers of all five pairs of a folder, in local interconnect and metal 1.

Fix: each pair row is now drain, gate, shared source, gate, drain, so the drains sit at the outer ends with the tail node between them. The coupling fell to 7 to 9 fF, most of it now along the buses and risers.
