# Nominal transition error, attempt 3: loads 3 % longer, the design as built

The network of attempt 2 with the loads only 3 % longer than before (1.41 x 31 um), so that the upper input devices of saturated preamps stay in saturation at ss_hot and 1.71 V, and the termination sized again by the same sweep: 18.7 um between P0 and the inner dummy, 50.5 um between the dummies and a 338 um shunt across the outer dummy. This is the committed spice/preamp_array.spice, with the neutralising capacitors that were added to every preamp and dummy afterwards for the hold settling (doc/notes/preamp-miller-hold.md); they leave the crossings as they were. The offset bench's comparator window was widened at the same time (25 to 50 mV), which moves the thresholds it finds within its 0.2 mV resolution.

Command:

```
signoff sim signoff/fold_adc.toml track_hold preamp bandwidth offset --corner tt,ss_hot,ss_cold,ff_hot --samples 0
```

## Figures

Schematic, folder bank extracted, nominal devices, mid trim.

| Corner | transition_max_lsb | end_crossing_max_lsb | crossing_rms_lsb |
|---|---|---|---|
| tt | 0.049 | 0.039 | 0.023 |
| ss_hot | 0.110 | 0.130 | 0.048 |
| ss_cold | 0.089 | 0.082 | 0.038 |
| ff_hot | 0.115 | 0.020 | 0.053 |

The same sweep was also run with the chain without the network as its target. The termination it found (20.3, 48.6 and 235.5 um) adds at most 0.05 LSB to any of transitions 1 to 17 at any of the four corners, but the sweep's worst transition is then 0.139 LSB at ff_hot, because the ladder's full-scale error at mid trim is no longer partly offset by the termination. The committed sizes take the smaller worst case.

## Where the rest comes from

Without the network, with nominal devices at mid trim, the chain reads 0.109 LSB at ff_hot and 0.095 LSB at ss_hot. Two terms make it up, and the averaging network changes neither:

- The trim DAC's mid code sinks and sources 50 uA from IBIAS, while the ladder current is 0.5 V over the string, which follows the res_high_po corner. The difference runs through the 78 Ohm end resistors and the reference pins' source resistance: P0 +0.06 LSB and P16 -0.06 LSB at ff_hot, -0.085 and +0.085 LSB at ss_hot. The trim removes it at test.
- The ring interpolates with a small error of period 4 LSB, about +-0.02 LSB at tt and +-0.04 LSB at ff_hot.

A trim DAC whose mid-code current follows the string current (a V/R reference from VREFT and VREFB) would take the first term out of the untrimmed part, and is the next lever for this row.
