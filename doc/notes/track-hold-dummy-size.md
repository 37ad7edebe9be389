# Half-size dummies leave 0.5 % of hold gain error

Seen: with dummies of exactly half the switch width, the hold gain error was +0.45 to +0.53 % at every corner, against 0.3 %.

Cause: in simulation the hold side takes about 55 % of the channel charge, not half, so half-size dummies under-cancel. The kit's models use a charge partition (xpart = 0) that puts more of it on the drain.

Fix: dummies of 0.55 of the switch width. The gain error was -0.06 to +0.14 % with the first preamp load and 1 pF, and is -0.04 to +0.12 % with the present load and 0.75 pF (track_hold bench at tt, ss_cold, ff_hot and ss_hot, schematic).
