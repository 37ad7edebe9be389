# Folder outputs above the wiring estimate

Seen: in the extraction of the drawn bank (`signoff extract signoff/folder_bank.toml`), S0, S4, S8 and S12 carry 29 to 39 fF of wiring each, against the 10 fF that the schematic assumed for every S net. S15P and S15N carry 13 and 14 fF, the other ring taps 2.4 to 5 fF, and the P nets 6 to 15.6 fF.

Cause: a folder's bus crosses all five columns of its row, and its riser climbs the rows above it and the resistor array to reach the comparator edge. S15 carries the return of the ring across the whole array. Spreading the bus pair and the risers apart turned coupling into capacitance to ground and saved nothing.

Outcome: the bandwidth deck of `signoff sim signoff/fold_adc.toml bandwidth --corner ss_hot`, rerun with build/extracted/folder_bank.spice in place of the schematic, gives 116.5 MHz. The same deck gives 110.2 MHz with the old estimates (15 fF on each P net, 10 fF on each S net) and 132.0 MHz with no wiring.
