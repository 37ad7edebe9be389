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

## With the averaging network

`make crossed` was run again on commit b9dcacc, with the averaging network, the extrapolating dummies and the neutralised preamps (schematic, folder bank extracted).

| Block | Figure | A | B | C | D | E | Limit |
|---|---|---|---|---|---|---|---|
| track_hold | settle_lsb | 0.020 | 0.025 | 0.019 | 0.024 | 0.019 | at most 0.25 |
| track_hold | gain_error_pct | **0.675** | -0.293 | **0.944** | 0.194 | 0.114 | -0.3 to 0.3 |
| track_hold | tau_ps | 224 | 218 | 188 | 240 | 181 | at most 900 |
| clock_gen | close_margin_ps | 636 | 729 | 523 | 828 | 606 | at least 500 |
| comparator | meta_valid, fine and coarse | 1 | 1 | 1 | 1 | 1 | 1 |
| preamp | gain_min / gain_max | 3.87 / 3.91 | 3.59 / 3.68 | 3.63 / 3.65 | **3.43** / 3.48 | 4.01 / 4.10 | 3.5 to 6 |
| preamp | tail_margin_mv | 37.7 | 109.8 | 74.1 | 30.2 | 120.7 | at least 0 |
| preamp | input_margin_mv (preamps) / dummy_input_margin_mv | 530 / 420 | 62 / -27 | 540 / 435 | 434 / 329 | 129 / 25 | |
| bandwidth | f3db_mhz / latch_f3db_mhz | 136 / 129 | 171 / 162 | 189 / 178 | 187 / 177 | 116 / 111 | at least 100 |
| folder_bank | f3db_mhz | 317 | 378 | 434 | 427 | 233 | at least 100 |
| whole converter | step.code_error_lsb | 0 | 0 | 0 | 0 | 0 | 0 |
| whole converter | kickback_fine_max_lsb | 0.049 | 0.074 | 0.088 | 0.092 | 0.049 | |

What failed:

- The preamp gain at D (ss, 1.71 V, -40 C, resistors low) is 3.43 to 3.48, under the 3.5 of preamp_gain_min, where it was 3.73 before the network. The network takes about 8 % of the gain, and the loads were lengthened by only 3 % because a longer load puts the upper input pairs of a saturated preamp in triode at ss_hot (averaging-load-triode.md). D is outside the four corners of the limits file, which set the resistor corner with the MOS corner, so no row holds it; it is written down here as a measured miss. A gain that holds at D and at ss_hot together needs the load and the preamp swing decoupled, for example a lower tail current with wider input pairs at the same gate area.
- The hold gain error at A and C stays over 0.3 % (hold_gain_error_cold_high_supply, in signoff/pending), and at B it is -0.293 %, 0.007 % inside its limit.
- The dummies' input devices reach triode at the far end of the range at B, as at ss_hot.

## Bandwidth over the transitions

The bandwidth figures in the tables above were read at one transition, x = 32, before the
ladder had its tap capacitors. The bandwidth bench now sweeps the 63 transitions and prints
the lowest (chain-bandwidth-taps.md). `signoff sim benches/crossed/fold_adc.toml bandwidth
--corner ss_cold_fast_supply,ff_hot_slow_supply,ff_cold,ss_rc_low,ff_rc_high --samples 0`
on commit e600e64, schematic, folder bank extracted; the rest of `make crossed` was not run
again.

| Block | Figure | A | B | C | D | E | Limit |
|---|---|---|---|---|---|---|---|
| bandwidth | f3db_mhz / latch_f3db_mhz, lowest of the 63 | 125.7 / 119.0 | 159.5 / 151.3 | 171.4 / 162.6 | 172.3 / 163.5 | 106.3 / 101.4 | at least 100 |
| bandwidth | transition of the lowest | 14 | 14 | 14 | 14 | 10 | |

E (ff, 1.89 V, 85 C, resistors and capacitors high) is the slowest, as it was at x = 32,
with 1.4 % of margin at the latch input.
