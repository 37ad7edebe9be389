# fold_adc datasheet

fold_adc converts a differential input of 1.0 V peak-to-peak about 0.9 V into a 6-bit
code at 100 MS/s. It is a folding and interpolating converter on SKY130 at 1.71 to
1.89 V and -40 to 85 C, and it draws 9.0 mW at tt (schematic).

Every figure below is from the schematic, with estimated wire loads, in the run
`signoff run signoff/fold_adc.toml` unless another run is named. The folder bank is not
drawn yet, so no figure is from an extracted layout.

## Operation

The input is tracked while CLK is low and held from its rising edge, the sampling edge.
Through the 5 ns hold the 21 preamplifiers compare the held input with the ladder taps,
four folders combine them and a resistive ring interpolates by 4, giving 16 fine signals
that cross zero at x = i + 16m, where x = (VINP - VINN + 0.5 V) / 15.625 mV. At the
falling edge of CLK the 16 fine and 6 coarse comparators decide, and the switches close
again about 0.8 ns later. The back end registers the comparator states on the next
rising edge and presents the code two cycles after the sampling edge.

| Block | Design |
|---|---|
| track_hold | lvt NMOS and PMOS transmission gates with 0.55-size dummies in antiphase, 0.75 pF MIM hold capacitors |
| ladder | 16 res_high_po segments of 625 Ohm, 78 Ohm end resistors, 5-bit current DAC of 3.125 uA units at both ends, which carries the 50 uA ladder current from VDD at code 16 |
| bias | mirrors of IBIAS, and a dVGS/R cell (K = 16, res_high_po source resistor of the preamp load's width) for the preamp tails |
| preamp (21) | two lvt pairs W=63 L=0.5 on 7.2 kOhm res_high_po loads, a tail of about 59 uA for each pair |
| folder_bank | four folders of five pairs (W=12 L=1) at 100 uA, 2.8 kOhm loads, graded ring of 1.06 and 0.88 kOhm |
| comparator (22) | strong-arm latch, inverters, NAND SR latch |
| clock_gen | comparator clock, RC delay for the switch closing, matched PHI and PHIB drivers |

## Timing

| Figure | tt | Worst | Run |
|---|---|---|---|
| CLK rise to switches open (t_open_ps) | 219 ps | 272 ps at ss_hot | clock_gen bench |
| comparator clock to switches closing (close_margin_ps) | 794 ps | 614 ps at ff_hot | clock_gen bench, row switch_close_margin |
| comparator decision, 1 mV | 328 ps | 564 ps at ss_cold | comparator bench |
| track time at 100 MS/s | 4.26 ns | 3.97 ns at ss_cold | clock_gen bench |
| track time constant | 661 ps | 851 ps at ss_hot | track_hold bench, row hold_time_constant |
| latency | 2 cycles | | rtl/backend.sv |

## Performance

| Figure | Value | Corners | Row |
|---|---|---|---|
| ramp code error, 64 code centres, 100 MS/s | 0 LSB, no missing code | tt, ss_hot, ss_cold, ff_hot | ramp_code_error, ramp_missing_codes |
| ramp code error at 125 MS/s | 0 LSB, no missing code | tt, ss_hot, ss_cold, ff_hot | ramp125 (stretch) |
| 4.81 MHz sine, code against the ideal code of its sampling edge | at most 1 LSB over 32 samples | tt | sine_code_error |
| power from VDD, ladder excluded | 9.02 mW | tt | power |
| bandwidth, preamp input to comparator input | 117 MHz (ss_hot), 133 MHz (ss_cold) | slow corners | bandwidth |
| preamp gain | 4.01 to 4.28 | every corner | preamp_gain_min, preamp_gain_max |
| preamp tail margin at 1.71 V, -40 C | 51.8 mV at ss | every process | preamp_tail_margin |
| zero-crossing offset, rms over 63 crossings, mean of 20 seeds | 0.112 LSB | tt | offset_sigma |
| trimmed full-scale error | -0.09 to +0.21 LSB | tt, ss_hot, ff_hot at 1.71/1.89 V and -40/85 C | trimmed_full_scale |
| trimmed full-scale error, 0.3 LSB offset at both ends | 0.03 LSB | tt | trimmed_full_scale_offset |
| hold gain error | -0.04 to +0.12 % | every corner | hold_gain_error |

![Ramp at tt](plots/ramp_tt.png)

![Sine at tt](plots/sine_tt.png)

![Fine signals at tt](plots/fine_signals_tt.png)

The plots are written by `make plots` (tools/plots.py) from the waveform tables of the
run above: the ramp and sine at tt, and sample 1 of the offset bench's mismatch run.

## Trim procedure

The full scale is trimmed once, at 27 C and 1.8 V, on the five TRIM pins. Code 16 is
nominal, and each step moves the full scale by about 0.069 LSB (ladder bench,
`signoff sim signoff/fold_adc.toml ladder --corner tt`, schematic: -1.11 LSB at code 0
and +1.04 LSB at code 31). The
two ends of the range move in opposite directions, so each end is searched on its own:

1. Force the ideal first transition, x = 1. Find the smallest trim code at which the
   code reads 1 (the comparator on s1 reads 1). If none does, take 31.
2. Force the ideal last transition, x = 63. Find the smallest trim code at which the
   code reads 62 (the comparator on s15 reads 1). If none does, take 31.
3. Set the trim to the mean of the two codes, rounded up.

A binary search needs seven conversions at each end. On the tester the comparator
states are read through the scan mode; the trim bench reads the latches directly. With
the same offset at both ends the two searches balance, and the full-scale error stays
at 0.03 LSB for an offset of 0.3 LSB (trim_offset bench, tt).

## Not yet covered

- The folder bank is not drawn, so every figure is from the schematic.
- The real-number model, the scan bench, the back end's cocotb bench and reset run, and
  the OpenROAD flow are not built. Their rows stand in signoff/pending.
- The ladder and folder_bank block benches hold no row and are not run by
  `signoff run`; their figures were taken while the blocks were designed.
- Noise is not simulated.
