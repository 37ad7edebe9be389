# Extracted tails draw 8 % less current

Seen: at the same NBIAS the extracted bank draws 2.11 mA from VDD where the schematic draws 2.30 mA (tt, all inputs at 1.44 V). Fed from the 20 uA reference, a lone tail gives 113 uA as one w=30 nf=10 instance and 104 uA as ten w=3 instances.

Cause: Magic writes each finger as its own transistor, and the kit's nfet_01v8 model does not treat ten w=3 instances as one w=30 nf=10 instance. The drawn fingers are the same either way.

Fix: none in the layout. The NFOLD reference in spice/bias.spice is now two separate w=3 devices, the form in which the tails extract, so the mirror ratio is 5 again. The zero crossings did not move with the lower current (0.055 LSB rms on both netlists at tt).
