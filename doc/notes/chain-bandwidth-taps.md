# Chain bandwidth at the outer taps

## Failure

The bandwidth rows (bandwidth and latch_bandwidth, at least 100 MHz at ss_hot and ss_cold)
were read at one transition, x = 32, where preamp 8 crosses onto s0. Every fine comparator
decides at its own transitions, so the rows bind at all 63. With the input on each
transition in turn, the chain at ss_hot read 95.9 MHz to the comparator input and
92.4 MHz to the latch input at x = 14, and every transition from x = 9 to 19 and 45 to 55
was under 100 MHz. x = 32 was the fastest, at 117.9 and 112.1 MHz. At ss_cold the lowest
were 107.4 and 103.1 MHz, at x = 14 (`signoff sim signoff/fold_adc.toml bandwidth --corner
ss_hot` and `--corner ss_cold`, with `--samples 0`: the swept bench on the circuit before
the fix, schematic, folder bank extracted).

## Cause

The common source of each input pair follows the input, and the reference device's gate
capacitance couples it into its ladder tap. A tap sits on the 625 Ohm string with the trim
DAC's current sources at both ends, so up to 2.5 kOhm from the pins at TAP8 and about
1.6 kOhm at TAP3 and TAP13. A preamp on taps k and 16 - k couples into two separate taps,
and its partner on the same taps is saturated, so nothing cancels it: the reference
follows the input at high frequency and takes gain off the pair. Preamp 8 has both
reference gates on TAP8, where the two couplings are equal and opposite, so x = 32 does
not show it.

## Fix

A 1 pF MIM capacitor (sky130_fd_pr__cap_mim_m3_1, 22.4 x 22.4 um) from each of TAP1 to
TAP15 to VSS. TAP0 and TAP16 sit 78 Ohm from the pins and need none. The size came from
the swept bench at ss_hot on 11 transitions (5, 9, 12 to 17, 22, 32 and 50), the lowest of
them at the latch input:

| Capacitor on each inner tap | Lowest at the comparator input | Lowest at the latch input |
|---|---|---|
| none | 95.9 MHz | 92.4 MHz |
| 0.5 pF (16 x 16 um) | 105.7 MHz | 100.7 MHz |
| 1.0 pF (22.4 x 22.4 um) | 109.3 MHz | 104.2 MHz |
| 1.5 pF (27.4 x 27.4 um) | 110.6 MHz | 105.5 MHz |

0.5 pF leaves under 1 % at the latch input, and 1.5 pF gains little more. With 1 pF the
whole sweep reads 108.8 and 103.8 MHz at ss_hot (x = 10) and 125.9 and 119.0 MHz at ss_cold
(x = 14), and a transition and its mirror about x = 32 differ by at most 0.42 % and 0.68 %.
x = 32 is unchanged at 117.9 MHz.

The capacitors hold the taps against the preamps' kickback, and they slow the taps' own
recovery, with time constants up to 2.5 ns. On the same bench runs before and after, at one
corner each: the step bench at ss_hot kept its codes with the fine kickback at 0.81 mV
against 0.83 mV; hold_gain_error at ff_hot, 1.89 V and -40 C read 0.929 % against 0.939 %
(a listed miss, not made worse); trimmed_full_scale at ff_hot, 1.71 V and 85 C read
0.352 LSB against 0.344 LSB; the ramp at ss_hot kept every code; the model at ss_hot took
the lag 103.8 MHz and gave 36.51 dB against 36.54 dB. The figures at every corner are those
of the CI run in ci-time.md and the README.

The capacitors are 7,526 um2 of MIM and are not drawn. Their model carries mismatch, so they
redraw the fixed-seed samples of every mismatch run.
