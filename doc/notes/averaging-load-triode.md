# Longer preamp loads and the upper input pairs

Inside the network the gain at a crossing is the weighted sum of the neighbours' slopes, and the neighbours at 4 and 8 LSB are already on the curved part of their transfer. With R_A = R_L/2 the gain fell to 0.80 to 0.88 of a lone preamp's, so the loads were made 20 % longer (l = 36 um). That restored the gain (3.92 to 4.22), but at ss, 85 C and 1.71 V the low output of a saturated preamp then fell to within 75 mV of putting the upper-tap input devices in triode (input_margin_mv of the preamp bench -75 mV, against +83 mV before; schematic, `signoff sim signoff/fold_adc.toml preamp --corner ss_hot`).

R_A = R_L takes less gain (0.90 to 0.95 of a lone preamp's here) and averages the preamp terms nearly as well, so the loads need only 3 % more length (l = 31 um). The preamps' own input margin at ss_hot is then +35 mV, and the smallest gain 3.67 at ff_hot. The dummies' input devices still reach triode at the far end of the range at ss_hot (dummy_input_margin_mv, -45 mV), 70 LSB and more from their crossings, because their low side also carries the step pairs' differential current there.
