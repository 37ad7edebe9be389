# Model records

Written by tools/model_records.py from `make records`, which runs benches/model.py records
through `signoff sim benches/records/fold_adc.toml` at each corner. The model takes its
parameters from block simulations at the corner (schematic, folder bank extracted) and
the fixed mismatch draw of the model bench; its noise is an estimate from .noise and kT/C.

## SNDR against input frequency

4096 samples at 100 MS/s, -0.5 dBFS, coherent cycle counts.

| Input (MHz) | SNDR tt (dB) | SNDR ss_hot (dB) | SNDR ss_cold (dB) | ENOB tt | ENOB ss_hot | ENOB ss_cold |
|---|---|---|---|---|---|---|
| 4.81 | 35.25 | 35.46 | 35.21 | 5.56 | 5.60 | 5.56 |
| 9.79 | 35.25 | 35.41 | 35.20 | 5.56 | 5.59 | 5.55 |
| 20.04 | 35.27 | 35.44 | 35.21 | 5.57 | 5.59 | 5.56 |
| 30.00 | 35.28 | 35.42 | 35.25 | 5.57 | 5.59 | 5.56 |
| 39.97 | 35.24 | 35.43 | 35.26 | 5.56 | 5.59 | 5.56 |
| 49.78 | 35.32 | 35.51 | 35.30 | 5.57 | 5.61 | 5.57 |

## Linearity

Transitions of a ramp in steps of 1/64 LSB, against the ideal ones at x = 1 to 63, mid trim.

| Corner | Largest DNL (LSB) | Largest INL (LSB) |
|---|---|---|
| tt | +0.312 | -0.477 |
| ss_hot | +0.312 | -0.477 |
| ss_cold | -0.250 | +0.430 |
