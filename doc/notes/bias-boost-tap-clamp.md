# Late kick from the boost branches

Seen: 10 to 40 ns after BOOST fell, cell_gate rose by up to 45 mV and NFOLD by 12 mV at tt, long after the release itself.

Cause: once the tap opens, the branch between the copies floats. As the copies' gates are pulled off, their gate-drain capacitance drives the floating tap beyond the supply, and the tap's transmission gate conducts into the line.

Fix: each tap is clamped to VSS by a 1 um device once the branch is released. The off transmission gate then has no gate drive in either direction.
