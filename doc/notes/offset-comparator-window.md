# Comparator threshold window of the offset bench

The offset bench finds each fine comparator's threshold by bisection between -25 and +25 mV and fails the run when a comparator does not flip inside that window. A planted slip that draws one input device of the comparator's gain stage at 4 um in place of 6 um gives every fine comparator an offset of 27 to 32 mV rms, so the model bench's static chain run stopped with "comparators do not flip within +-25 mV" at both slow corners, and model_sndr printed no figure.

The window is now +-50 mV with one more bisection step, so the resolution stays 0.2 mV. The slip is then measured, and it takes the model's SNDR to 30.1 dB at ss_hot and 31.5 dB at ss_cold (CI run of commit 6532bff). A narrower slip (5 um), run before the preamps had their neutralising capacitors, stayed inside the old window but moved the SNDR only to 34.6 to 34.8 dB, which model_sndr does not see.
