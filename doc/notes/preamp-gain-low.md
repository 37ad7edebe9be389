# Preamp gain 4.15 at 50 uA

Seen: with 25 uA a device and 7.2 kOhm loads the preamp gain was 4.15, not 4.5.

Cause: the lvt inputs run at a gm/ID of about 22, not the 28 assumed, and their output conductance takes another 7 %.

Fix: the dVGS/R cell's resistor was shortened from L=39 to 34.5 um, so the tails carry about 59 uA and the load, and with it the output pole, stays. Gain is 4.15 to 4.21 at tt and 3.89 to 4.28 over the corners run (preamp bench, schematic), inside the 3.5 to 6 window.
