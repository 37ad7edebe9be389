# Crossed corners

Each block's shortest bench was run once, outside CI, at five corners that the specification's ranges allow beyond the four of the limits file. The kit sets the resistor and capacitor corner apart from the MOS corner, so two cases cross them. Every figure is from the schematic with the folder bank extracted.

| Case | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| A | ss | 1.89 V | -40 C | high |
| B | ff | 1.71 V | 85 C | low |
| C | ff | 1.89 V | -40 C | low |
| D | ss | 1.71 V | -40 C | low |
| E | ff | 1.89 V | 85 C | high |

| Block | Figure | A | B | C | D | E | Limit |
|---|---|---|---|---|---|---|---|
| track_hold | settle_lsb | 0.112 | 0.050 | 0.030 | 0.051 | 0.145 | at most 0.25 |
| track_hold | gain_error_pct | **0.603** | -0.268 | **0.851** | 0.190 | 0.098 | -0.3 to 0.3 |
| track_hold | tau_ps | 321 | 345 | 249 | 292 | 334 | at most 900 |
| clock_gen | close_margin_ps | 635 | 728 | 522 | 827 | 606 | at least 500 |
| comparator | decision_ps, fine / coarse | 323 / 381 | 293 / 296 | 238 / 260 | 436 / 565 | 244 / 251 | below close_margin_ps |
| comparator | meta_valid, fine and coarse | 1 | 1 | 1 | 1 | 1 | 1 |
| ladder | fs_code0_lsb / fs_code31_lsb | -1.21 / 1.13 | -1.00 / 0.93 | -0.95 / 0.89 | -0.92 / 0.86 | -1.30 / 1.22 | covers the trim |
| preamp | gain_min / gain_max | 4.23 / 4.34 | 3.83 / 3.87 | 3.97 / 4.03 | 3.73 / 3.85 | 4.28 / 4.32 | 3.5 to 6 |
| preamp | tail_margin_mv | 37.8 | 110.0 | 74.2 | 30.3 | 120.8 | at least 0 |
| bandwidth | f3db_mhz | 132.3 | 169.3 | 180.3 | 179.5 | 114.7 | at least 100 |
| bandwidth | latch_f3db_mhz | 125.1 | 160.4 | 171.0 | 170.4 | 109.1 | at least 100 |
| folder_bank | f3db_mhz | 326 | 382 | 458 | 454 | 224 | at least 100 |
| whole converter | step.code_error_lsb | 0 | 0 | 0 | 0 | 0 | 0 |

Commands: `make crossed`, which runs `signoff sim benches/crossed/fold_adc.toml track_hold clock_gen comparator ladder preamp bandwidth step --corner ss_cold_fast_supply,ff_hot_slow_supply,ff_cold,ss_rc_low,ff_rc_high --samples 0` and `signoff sim benches/crossed/folder_bank.toml folder_bank` at the same corners. The track_hold, clock_gen and step figures are from a second run of the same command with those three benches, after the close delay was lengthened.

What failed:

- The switch close margin at C was 482 ps in the first run. The four delay inverters went from L=0.42 to L=0.45, which gives 522 ps there, and the case is now the row switch_close_margin_cold (ff_hot at -40 C).
- The hold gain error at A and C, 0.60 % and 0.85 %, is a measured miss. It is kept as the row hold_gain_error_cold_high_supply (ss_cold and ff_hot at 1.89 V and -40 C) and stands in signoff/pending (track-hold-gain-cold.md).

Everything else held at all five cases.
