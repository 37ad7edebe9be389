# Model records

Written by tools/model_records.py from `make records`, which runs benches/model.py records
through `signoff sim benches/records/fold_adc.toml` at each corner. The model takes its
parameters from block simulations at the corner (schematic, folder bank extracted) and
the fixed mismatch draw of the model bench; its noise is an estimate from .noise and kT/C.

## SNDR against input frequency

4096 samples at 100 MS/s, -0.5 dBFS, coherent cycle counts.

| Input (MHz) | SNDR tt (dB) | SNDR ss_hot (dB) | SNDR ss_cold (dB) | ENOB tt | ENOB ss_hot | ENOB ss_cold |
|---|---|---|---|---|---|---|
| 4.81 | 37.01 | 36.68 | 36.94 | 5.86 | 5.80 | 5.84 |
| 9.79 | 37.02 | 36.66 | 36.93 | 5.86 | 5.80 | 5.84 |
| 20.04 | 37.00 | 36.65 | 36.87 | 5.85 | 5.80 | 5.83 |
| 30.00 | 36.98 | 36.61 | 36.84 | 5.85 | 5.79 | 5.83 |
| 39.97 | 36.96 | 36.62 | 36.79 | 5.85 | 5.79 | 5.82 |
| 49.78 | 36.92 | 36.63 | 36.75 | 5.84 | 5.79 | 5.81 |

## Linearity

Transitions of a ramp in steps of 1/64 LSB, against the ideal ones at x = 1 to 63, mid trim.

| Corner | Largest DNL (LSB) | Largest INL (LSB) |
|---|---|---|
| tt | +0.203 | -0.336 |
| ss_hot | -0.203 | -0.258 |
| ss_cold | +0.188 | -0.258 |
