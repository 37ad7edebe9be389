# Comparator that did not flip for 10 mV

Seen: with the SR latch's NAND gates directly on the strong-arm outputs, an input of plus or minus 10 mV never changed the output.

Cause: the input capacitance of a NAND gate depends on the state it holds, so the two regenerating nodes saw unequal loads, which acts as a large offset in the direction of the last decision.

Fix: an inverter on each latch node drives the SR latch, so both nodes see the same load. The offset of nominal devices is now -0.012 mV (comparator bench, tt).
