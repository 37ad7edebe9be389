# fold_adc datasheet

fold_adc converts a differential input of 1.0 V peak-to-peak about 0.9 V into a 6-bit
code at 100 MS/s. It is a folding and interpolating converter on SKY130 at 1.71 to
1.89 V and -40 to 85 C, made of an analog core in hand-written SPICE, whose folder bank
is drawn, and a synthesised back end. It
draws 11.7 mW from VDD in its analog part at tt, and the back end about 0.6 mW more.

Every figure below comes from `signoff run signoff/fold_adc.toml` (or
`signoff/folder_bank.toml` where named) in the CI run of commit 03df20b (`.ci/run` on a
clean clone, pinned to two cores), unless another run is named. The folder bank is drawn by layout/folder_bank.py and
extracted by Magic with capacitance only, and that netlist replaces its schematic in every
bench. All other blocks are simulated from their schematics with estimated wire loads, so
the transistor figures are "schematic, folder bank extracted". The run's report labels
them "schematic" because the other blocks are. Figures marked "model" come from the
real-number model (model/), whose parameters come from block simulations at the same
corner.

## Operation

The input is tracked while CLK is low and held from its rising edge, the sampling edge.
Through the 5 ns hold the 17 preamplifiers compare the held input with the ladder taps,
a resistive network averages each output with its neighbours, four folders combine them and a resistive ring interpolates by 4, giving 16 fine signals
that cross zero at x = i + 16m, where x = (VINP - VINN + 0.5 V) / 15.625 mV. At the
falling edge of CLK the 16 fine and 6 coarse comparators decide, and the switches close
again four gate delays later, 0.5 to 0.9 ns after the comparator clock. The back end
registers the comparator states on the next rising edge and presents the code two cycles
after the sampling edge.

| Block | Design |
|---|---|
| track_hold | lvt transmission gates (NMOS 60/0.35, PMOS 90/0.35) with dummies of 0.612 (NMOS) and 0.541 (PMOS) of the gate in antiphase, 0.75 pF MIM hold capacitors |
| ladder | 16 res_high_po segments of 625 Ohm, 78 Ohm end resistors, 5-bit current DAC of 3.125 uA units at both ends, which carries the 50 uA ladder current from VDD at code 16; a 1 pF MIM capacitor from each of TAP1 to TAP15 to VSS, which holds the taps still while the preamps' common sources follow the input |
| bias | mirrors of IBIAS, and a dVGS/R cell (K = 16, res_high_po source resistor of the preamp load's width) for the preamp tails; EN switches that put every line on its off rail, and a start-up boost of K = 4 to 80 copies of each feed and diode, tapped onto the lines while BOOST is high |
| static_chain | bias, ladder, the preamp array and the folder bank, one subcircuit used by the top and the block benches |
| preamp_array | 17 preamps and two extrapolating dummies at each end, res_high_po averaging resistors R_A = R_L between neighbouring outputs, and an end termination of two sized resistors and a shunt across the outer dummy |
| preamp (17) | two lvt pairs W=44 L=0.35 on 7.4 kOhm res_high_po loads, a tail of about 59 uA for each pair, a 9 fF MIM capacitor from each input to the opposite output |
| preamp_dummy (4) | a preamp on the end taps plus a second pair set between the end taps and the taps one or three steps in, whose tail current two PMOS sources put back into the outputs |
| folder_bank | four folders of five pairs (W=12 L=1) at 100 uA, 2.74 kOhm loads (res_high_po 2.85 um wide), graded ring of 1.06 and 0.90 kOhm, drawn |
| comparator (16 fine) | NMOS gain stage (W=6 L=0.75, 26 kOhm loads, gain about 5.8, 42 uA at tt) ahead of a strong-arm latch, inverters and a NAND SR latch; a PMOS switch (8/0.15) in series with the resistor reference and a pull-down on its bias node for EN low |
| coarse_comparator (6) | plain strong-arm latch, inverters and a NAND SR latch |
| clock_gen | a NOR of CLK and the inverted EN with an inverter where CLK enters, the comparator clock, four long-channel inverters for the switch closing, matched PHI and PHIB drivers |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| VINP, VINN | analog in | 0.65 to 1.15 V each, 0.9 V common mode, driven from 50 Ohm or less |
| VREFT, VREFB | analog in | 1.15 V and 0.65 V ladder ends |
| IBIAS | analog in | 20 uA sourced into the pin |
| CLK | digital in | 100 MS/s, high holds; also the back end's clock |
| TRIM0..TRIM4 | digital in | full-scale trim, code 16 nominal |
| EN | digital in | converter on, active high; low powers it down and resets the back end asynchronously |
| RST_N | digital in | synchronous reset of the back end, active low |
| TEST_MODE, STROBE | digital in | scan readout of the comparator states |
| CODE[5:0] | digital out | output code, two cycles after the sampling edge |
| UNDER, OVER | digital out | input below x = 0 or above x = 64, with CODE at 0 or 63 |
| VALID | digital out | high from the first code within 1 LSB after EN rises, low while EN is low |
| SCAN_OUT | digital out | serial comparator states in test mode |

The analog top (spice/fold_adc.spice) brings out the 22 comparator latches FINE0..FINE15
and COARSE0..COARSE5, which the back end (rtl/backend.sv) registers, and takes BOOST from
the back end.

## Timing

| Figure | tt | Worst | Run |
|---|---|---|---|
| CLK rise to switches open (t_open_ps), through the EN gate | 327 ps | 409 ps at ss_hot | clock_gen bench |
| comparator clock to switches closing (close_margin_ps) | 697 ps | 521 ps at ff, -40 C, 1.89 V | clock_gen bench, rows switch_close_margin and switch_close_margin_cold |
| fine comparator decision, 1 mV | 305 ps | 434 ps at ss_cold | comparator bench |
| coarse comparator decision, 1 mV | 328 ps | 565 ps at ss_cold | comparator bench |
| track time at 100 MS/s | 4.34 ns | 4.17 ns at ss_hot | clock_gen bench |
| track time constant, from the tail of a full-scale step | 310 ps | 422 ps at ss_hot | track_hold bench, row hold_time_constant |
| latency | 2 cycles | | rtl/backend.sv |

```
              edge n                        edge n+1                      edge n+2
CLK           /‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________
              ^ sample n     ^ decide n     ^ register n                  ^ CODE = n
FINE/COARSE   ====== n-1 =====X============= n =============X============ n+1 ============X==== n+2 ====
CODE[5:0]     X============ n-2 =============X============ n-1 ============X============ n =============
```

Sample n is taken at rising edge n. The comparators decide it at the falling edge that
follows, the back end registers their states at edge n+1, and CODE carries its code from
edge n+2 (two cycles of latency). After RST_N is released, the first edge gives code 0
with both flags and VALID low, and the code of the first real sample follows two edges
later. VALID rises with the first code of a real sample. RST_N does not restart the
wake-up count.

The held value follows the input about one track time constant late, so the effective
sampling instant is about t_open_ps minus tau_ps from the rising CLK edge: about 0.02 ns
after the edge at tt and 0.01 ns before it at ss_hot. This is an estimate from the two
figures above, not a fit to a sampled sine; the model holds the same two figures. A bench
that takes the ideal code at the edge itself carries this difference, about 0.02 LSB at
the steepest point of the 4.81 MHz sine at tt.

## Performance

| Figure | Value | Corners | Row |
|---|---|---|---|
| ramp code error, 64 code centres, 100 MS/s | 0 LSB, no missing code | tt, ss_hot, ss_cold, ff_hot | ramp_code_error, ramp_missing_codes |
| the same ramp with fixed-seed mismatch | 0 LSB, no missing code in 3 of 3 samples | tt | ramp_mismatch_code_error, ramp_mismatch_missing_codes |
| ramp code error at 125 MS/s | 0 LSB, no missing code | tt, ss_hot, ss_cold, ff_hot | ramp125 (stretch) |
| full-scale steps, code centres 0.5 and 63.5 in turn | 0 LSB | tt, ss_hot, ss_cold, ff_hot | step_code_error |
| 4.81 MHz sine, code against the ideal code of its sampling edge | at most 1 LSB over 32 samples | tt | sine_code_error |
| power from VDD, ladder excluded | 11.73 mW | tt | power |
| bandwidth, preamp input to comparator input, lowest of the 63 transitions | 108.8 MHz at x = 10 (ss_hot), 125.9 MHz at x = 14 (ss_cold) | slow corners | bandwidth |
| bandwidth, preamp input to the fine comparator's latch input, lowest of the 63 transitions | 103.8 MHz at x = 10 (ss_hot), 119.0 MHz at x = 14 (ss_cold) | slow corners | latch_bandwidth |
| folder bank alone, preamp output to fine output | 245 MHz (ss_hot) to 376 MHz (ff_hot) | every corner | folder_bandwidth (`signoff/folder_bank.toml`) |
| preamp gain at a crossing inside the averaging network | 3.63 to 3.95 | every corner | preamp_gain_min, preamp_gain_max |
| preamp tail margin at 1.71 V, -40 C | 37.1 mV at ss | every process | preamp_tail_margin |
| trimmed full-scale error | -0.40 to +0.35 LSB | tt, ss_hot, ff_hot at 1.71/1.89 V and -40/85 C | trimmed_full_scale |
| trimmed full-scale error, 0.3 LSB offset at both ends | 0.016 LSB | tt | trimmed_full_scale_offset |
| hold gain error, read at the comparator edge with the converter's comparators on the clock | -0.22 to +0.22 % | every corner | hold_gain_error |
| hold gain error at 1.89 V, -40 C | +0.67 % (ss), +0.93 % (ff), over the 0.3 % limit | ss_cold, ff_hot | hold_gain_error_cold_high_supply, in signoff/pending |
| full-scale step, held error at the comparator edge after one track phase | 0.022 LSB at tt, at most 0.015 LSB elsewhere | every corner | hold_settling |
| track time constant | 187 to 248 ps | every corner | hold_time_constant |
| static transitions with nominal devices, mid trim | 0.048 LSB (tt) to 0.118 LSB (ff_hot), over the 0.1 LSB limit at ss_hot and ff_hot | every corner | nominal_transition_error, in signoff/pending |
| crossings of P0 and P16, the coarse thresholds at 0 and 64 | within 0.13 LSB | every corner | end_crossing_error |

### Offset

Three offset figures are printed by the offset bench, each the mean over 20 fixed-seed
mismatch samples at tt, before trim:

| Figure | What it holds | Value | Row |
|---|---|---|---|
| crossing_rms_lsb | zero crossings of the 16 fine signals, without comparators, rms over the 63 crossings | 0.113 LSB | offset_sigma (at most 0.3) |
| transition_rms_lsb | the converter's transitions: each crossing moved by the offset of the fine comparator on its signal, referred to the input through the signal's slope at the crossing, in the same sample | 0.132 LSB | transition_offset (at most 0.3) |
| comparator_worst_rms_lsb | the 16 fine comparators' offsets referred to the input through the shallowest slope of any crossing | 0.068 LSB | comparator_input_offset (at most 0.1) |

Before the averaging network the same figures were 0.146, 0.157 and 0.067 LSB (CI run of
commit 0f803d8), 0.110, 0.126 and 0.063 LSB with the network before the power-down
switches (CI run of commit 6532bff), and 0.117, 0.130 and 0.064 LSB before the ladder's tap
capacitors (CI run of commit ee6ec01). The netlist changed each time, so the fixed seeds draw
every sample afresh, and the sets compare as means of 20 samples, not sample by sample.

The transition offset splits into these shares (tt, rms, LSB referred to the input):

| Share | Before averaging | With averaging | How it was found |
|---|---|---|---|
| fine comparators, through the fine-signal slope | 0.058 | 0.064 | measured, comparator_rms_lsb of the offset bench |
| folder pairs, tails and loads, and the ring | 0.085 | 0.085 | estimated from the kit's matching coefficients (the offset budget scaled to the measured crossings); the network does not reach them |
| preamp pairs and loads | 0.11 | 0.07 | before: estimated as the folders' share; with averaging: the measured crossings less the folders' estimated share |
| all crossings | 0.146 | 0.113 | measured, crossing_rms_lsb |
| transitions | 0.157 | 0.132 | measured, transition_rms_lsb |

The network takes the preamp share to about 0.7 of its value, near the 0.55 to 0.60
that a resistive model of the 21 outputs gives for R_A = R_L with the neighbours' slopes. The folder bank's
share is now the largest. The offset bench's nominal runs at every corner also give the
static errors of the chain (rows nominal_transition_error and end_crossing_error):

| Corner | Largest transition error (nominal_transition_error, at most 0.1 LSB) | P0 and P16 crossings (end_crossing_error, within 0.25 LSB) |
|---|---|---|
| tt | 0.048 LSB | -0.037 and +0.039 LSB |
| ss_hot | 0.108 LSB | -0.126 and +0.128 LSB |
| ss_cold | 0.088 LSB | -0.079 and +0.081 LSB |
| ff_hot | 0.118 LSB | +0.024 and -0.022 LSB |

The largest transition error misses its 0.1 LSB bound at ss_hot and ff_hot, where the chain
without the network already read 0.095 and 0.109 LSB: the trim DAC's mid code does not follow
the ladder current over the resistor corners, which the trim removes at test, and the ring
interpolates with a small error of period 4 LSB. The row stands in signoff/pending with three
recorded attempts (doc/records/nominal-transition-1.md to -3.md).

The comparator bench also prints the offset of one nominal comparator, found over a window
of 5 sigma of each cell (plus or minus 17 mV for the fine cell, 66 mV for the coarse one).

![Ramp at tt](plots/ramp_tt.png)

![Sine at tt](plots/sine_tt.png)

![Fine signals at tt](plots/fine_signals_tt.png)

![Chain bandwidth at each transition](plots/bandwidth.png)

The plots are written by `make plots` (tools/plots.py) from the tables of the CI run of
commit 03df20b: the ramp and sine at tt, sample 1 of the offset bench's mismatch run, and
the bandwidth bench at both slow corners (schematic, folder bank extracted). At ss_hot the
bandwidth to the latch input stays within 4 % of its lowest over x = 1 to 20 and 44 to 63,
and peaks at x = 32 (112.1 MHz), where preamp 8 has both reference gates on TAP8 and their
couplings into it cancel (doc/notes/chain-bandwidth-taps.md).

## Model

model/fold_adc_analog.sv holds the analog part as equations: first-order tracking with the
track-and-hold's time constant, switches that open t_open_ps after the rising edge, the
hold gain error, kT/C of both 0.75 pF hold capacitors and the chain's noise at the
sampling edge; the 17 preamps that feed the folders, with their gain, swing, ladder error
and offset, each taken from the averaged output inside the network, so the gain is the
gain at a crossing inside it (the four dummies carry no crossing); four folders
and the ring, with each fine-signal crossing moved onto the crossing that the transistors
give; the chain as one first-order lag on its bandwidth to the latch input; and the
comparators with their offsets. model/fold_adc_model.sv adds the back end's own RTL, built
with a wake-up count of 1 because the equations start settled, so the model does not carry
the wake-up from EN.

The model bench (benches/model.py) simulates the blocks at the corner through the run's
netlist: the track_hold deck, which also gives the switch timing, the bandwidth bench's
sweep over transitions 1 to 32, whose lowest bandwidth to the latch input is the lag, with
a .noise run of the preamps and folder bank at x = 32 in the same session, and the offset
bench's static chain ramp with mismatch on and the fixed seed 11 in a header of its own.
The gated SNDR therefore carries one mismatch draw of the transitions (crossings and fine
comparator offsets, 0.146 LSB rms at tt). No file passes between benches. The model's sine
runs with a 1 ns step, and the long records below with 0.5 ns (0.01 dB apart on the same
parameters).

| Figure | tt | ss_hot | ss_cold | ff_hot | Row |
|---|---|---|---|---|---|
| SNDR, 4.81 MHz, -0.5 dBFS, mismatch draw | 36.90 dB | 36.51 dB | 36.78 dB | 36.91 dB | model_sndr (at least 34 dB at the slow corners), model_sndr_stretch (at least 36 dB) |
| ENOB, the same | 5.84 | 5.77 | 5.82 | 5.84 | |
| transitions of the draw, rms | 0.146 LSB | 0.120 LSB | 0.125 LSB | 0.180 LSB | |
| chain noise, input referred, an estimate from .noise | 0.014 LSB | 0.013 LSB | 0.012 LSB | 0.018 LSB | |
| chain bandwidth to the latch input, lowest of transitions 1 to 32, the model's lag | 131.9 MHz | 103.8 MHz | 119.0 MHz | 151.1 MHz | |

kT/C of the two 0.75 pF hold capacitors adds 0.007 LSB rms at 27 C. An ideal 6-bit
quantiser gives 37.3 dB at -0.5 dBFS. Every change of the netlist redraws the fixed-seed
samples, because the draw follows the order of the netlist. With the ladder's tap
capacitors the draw of seed 11 has transitions of 0.146 LSB rms at tt, above the 20-sample
mean of 0.132 LSB. Before them it had 0.128 LSB and gave 36.54 to 36.82 dB with the model's
lag read at x = 32 alone (CI run of commit ee6ec01), before the power-down switches 0.084
LSB and 36.69 to 37.05 dB (CI run of commit 6532bff), and before the averaging network 0.19 LSB against a mean of 0.157 LSB, which gave
35.2 to 35.4 dB.

The ramp bench runs the model on its own 64-step ramp at tt, with parameters from its
own block runs, and prints model_difference_lsb, the largest difference between the
model's and the transistors' codes: 0 LSB in the CI run (row model_agreement, at most
1 LSB).

Noise is an estimate: ngspice's devices are silent in transient and it has no periodic
noise analysis, so the model adds a Gaussian sample at each sampling edge with the rms of
the chain's .noise (integrated to 20 GHz at the comparator input and referred to the
input through the low-frequency gain) and of kT/C.

### Long records

`make records` runs the model at tt, ss_hot and ss_cold outside CI, on the same mismatch
draw, and writes doc/model-records.md. The page was last written from the netlists of
commit 6532bff, with the averaging network. SNDR stays within 0.2 dB of its 4.81 MHz
figure up to 50 MHz at every corner run, and the largest INL is 0.34 LSB and the largest
DNL 0.20 LSB (tt, 1/64 LSB ramp).

![Model SNDR against input frequency](plots/model_sndr.png)

![Model DNL and INL at tt](plots/model_linearity.png)

## Power

| Part | Figure | Run |
|---|---|---|
| analog, from VDD with the ladder current excluded | 11.73 mW at tt | sine bench, row power (schematic, folder bank extracted); the extrapolating dummies' step pairs and common-mode sources add about 0.6 mA |
| back end | 0.61 mW, the larger of its two corners | flow bench, report_power with the flow's default activity, an estimate |

## Power-down

EN low turns the converter off. Every bias line goes to its off rail (PTRIM to VDD,
NPRE, NFOLD, NTRIM and the dVGS/R cell's gate to VSS, with the PTRIM feed opened in
series), each fine comparator cuts its resistor reference and grounds its bias node, and
the clock is gated where it enters clock_gen, so the comparators sit in reset and the
switches hold whatever CLK does. The back end is reset asynchronously, its clock is gated
at the root, and CODE, OVER, UNDER, VALID and SCAN_OUT are 0. IBIAS and the ladder are
not switched: the integrator turns them off.

| Figure | tt | ff_hot | Run |
|---|---|---|---|
| VDD current, EN low, CLK stopped | 0.057 uA | 10.5 uA | power_down bench, row power_down_current (tt), schematic |
| VDD current, EN low, CLK running | 0.044 uA | 10.5 uA | the same runs (off_current_clock_ua) |
| back end, EN low, CLK running | 124 uW | | flow bench (power_en_low_uw, the larger of its two corners), an estimate from switching activities; the clock tree ahead of the root gate and the synchronizer keep running |

At ff_hot the current is leakage: about 0.47 uA in each of the 16 fine comparators, 0.98 uA
in the clock generator and 0.98 uA in the static chain with the bias (comparator_off and
bias_wake benches of `make power-down-blocks`, run on their own decks), which add up to
about 9.6 of the 10.5 uA. The specification holds the figure at tt.

### Sequence

1. Power-down: EN low, then CLK may stop, then IBIAS and the references may go.
2. Power-up: VDD, VREFT and VREFB up, IBIAS on at least 200 ns before EN rises, CLK
   running, then EN high. With IBIAS stepped on 200 ns or 1 us before EN the bias lines
   and fine signals settle as with IBIAS on from the start (a variant of the bias_wake
   deck at ss_cold, doc/notes/ibias-before-en.md); shorter leads were not run.
3. VALID rises with the first code that is within 1 LSB, and stays high until EN falls.

### Wake-up

EN passes a two-flop synchronizer on CLK, and the back end's clock starts on the third
rising edge after EN (cycle 3). BOOST rises with EN and charges the bias lines through the
boost copies until cycle 12, and the wake-up counter holds CODE at 0 and VALID low until
cycle 15, which carries the code of the sample taken on cycle 13.

```
cycle      1   2   3   .. 11  12  13  14  15  16
CLK       _/‾\_/‾\_/‾\ .. _/‾\_/‾\_/‾\_/‾\_/‾\_/‾\_
EN      _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
BOOST   _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_____________________
VALID   ___________________________________/‾‾‾‾‾‾‾‾‾
CODE    ================= 0 ===============Xs13Xs14
```

| Corner | Bias lines and fine signals settled after EN | VALID and every code within 1 LSB from |
|---|---|---|
| tt | 79 ns | cycle 15 |
| ss_hot | 78 ns | cycle 15 |
| ss_cold | 103 ns | cycle 15 |
| ff_hot | 63 ns | cycle 15 |

The cycle is the figure wake_up_cycles of the wake bench (whole converter from the EN-low
operating point, EN rising 3 ns before a rising CLK edge at 100 MS/s, inputs at code
centres 1.5, 62.5 and 31.5 in turn; schematic, folder bank extracted). At 100 MS/s cycle 15
comes 140 to 150 ns after EN, by EN's phase. The settling times come from the bias_wake
bench (`make power-down-blocks`, the static chain with BOOST for 110 ns from 0.3 ns
after EN, the shortest that the back end gives, every fine signal within 4 mV of its final
value). At ss_cold a count of 10 (VALID
on cycle 13) was the least that passed, and the count of 12 keeps two cycles in hand
(doc/notes/wake-up-count.md).

## Back end

rtl/backend.sv goes through the stock OpenROAD flow on sky130_fd_sc_hd at 10 ns
(`python3 flow/run_flow.py`, flow bench). The routed design is timed one corner at a time
with a derate of 0.95 early and 1.05 late, and the I/O budget is in flow/constraint.sdc
(doc/notes/backend-flow.md).

| Figure | Value | Row |
|---|---|---|
| routing violations | 0 | flow_violations |
| worst slack, slow corner (ss, 100 C, 1.60 V) | 0.24 ns (setup) | flow_slack_slow |
| worst slack, fast corner (ff, -40 C, 1.95 V) | 0.28 ns (hold) | flow_slack_fast |
| recovery and removal slack of the flops reset by the synchronized EN | 6.79 and 1.40 ns slow, 8.69 and 0.47 ns fast | printed by the flow bench |
| standard cells | 475, 4347 um2 with taps | |
| cocotb bench against the model (tests/cocotb) | 0 failures in 10 tests, 10562 checks | backend_bench |
| outputs unknown after reset and with EN low (Icarus) | 0 of 2365 | backend_reset |

## Scan readout

With TEST_MODE high, STROBE high at a rising edge n loads the 22 comparator states of the
sample taken at edge n-2 (the one whose code CODE carries from edge n). Each later rising
edge shifts them out on SCAN_OUT, FINE0 first:

| Edge | SCAN_OUT after the edge |
|---|---|
| n + k, k = 0 to 15 | FINEk |
| n + 16 + k, k = 0 to 5 | COARSEk |
| n + 22 and later | 0 |

STROBE must be low at edges n+1 to n+21, or the register reloads, and TEST_MODE low holds
the register. The converter keeps converting in test mode, and CODE is unaffected. The
scan bench runs the whole converter in test mode at tt with DC inputs at x = 1, 63 and
32.5, one strobe and 22 shifts each (72.5 cycles), and compares the shifted bits with the
transistor latches of the captured sample: 0 of 66 bits differ (row scan_readout).

## Layout of the folder bank

The folder bank is drawn by layout/folder_bank.py (`make layout`). Each pair sits in a
cross-coupled quad with its tail split in two rows about the same centre, the P and N
halves are mirrored, and the 8 loads and 32 ring resistors form one array with a shorted
dummy at each end. Preamp outputs enter on metal 4 along the bottom edge in preamp order,
and the fine outputs leave on metal 4 along the top edge in comparator order.

| Figure | Value | Run |
|---|---|---|
| area | 14,003 um2 | `signoff run signoff/folder_bank.toml` (lvs) |
| wiring capacitance, all nets | 896 fF | the same run (pex) |
| DRC (the kit's KLayout and Magic decks), LVS | clean, match | the same run |
| implant enclosure of diffusion and tap, nsd.5a and psd.5a (0.125 um), which those decks do not check | no marker | `make layout-rules` (tools/implant_check.py) |

![Folder bank layout](plots/folder_bank_layout.png)

The plot is written by tools/layout_png.py from build/layout/folder_bank.gds.

## Trim procedure

The full scale is trimmed once, at 27 C and 1.8 V, on the five TRIM pins. Code 16 is
nominal, and each step moves the full scale by about 0.069 LSB (ladder bench,
`signoff sim signoff/fold_adc.toml ladder --corner tt`, schematic: -1.11 LSB at code 0
and +1.04 LSB at code 31). The two ends of the range move in opposite directions, so each
end is searched on its own:

1. Force the ideal first transition, x = 1. Find the smallest trim code at which the
   code reads 1 (the comparator on s1 reads 1). If none does, take 31.
2. Force the ideal last transition, x = 63. Find the smallest trim code at which the
   code reads 62 (the comparator on s15 reads 1). If none does, take 31.
3. Set the trim to the mean of the two codes, rounded up.

A binary search needs seven conversions at each end. On the tester the comparator
states are read through the scan mode, one strobe and 22 shift clocks a conversion: the
comparator on s1 is scan bit 1 (FINE1) and the one on s15 scan bit 15 (FINE15). The scan
bench shows the scan bits equal to the latches at both trim points; the trim bench reads
the latches directly. The
search took code 19 at tt, 16 at ss_hot and 21 at ff_hot in the run above. With the same
offset at both ends the two searches balance, and the full-scale error stays at 0.06 LSB
for an offset of 0.3 LSB (trim_offset bench, tt).

At tt the trim bench also measures the first and last transitions at trim codes 0, 16
and 31, at 27 C and 1.8 V, and prints their errors from x = 1 and x = 63
(end_first_code0_lsb to end_last_code31_lsb). They show the end termination of the
preamp array at both ends of the trim range, and hold no row. Each transition is found
to 0.01 LSB, so the two ends of a symmetric chain can differ by that much.

## Not yet covered

- The hold gain error is over its 0.3 % limit at 1.89 V and -40 C
  (doc/notes/track-hold-gain-cold.md), and the chain's static transitions with nominal
  devices at mid trim miss their 0.1 LSB bound at ss_hot and ff_hot (doc/records/
  nominal-transition-3.md). Both stand in signoff/pending with their figures.
- The planted ladder fault (segment 5 twice as long) is no longer caught by model_sndr,
  because the averaging network spreads the crossings it moves. It stands in
  signoff/pending, and the comparator fault now moves the model's figure.
- The ladder bench holds no row and is not run by `signoff run`; its figures were taken
  while the block was designed and at the crossed corners (doc/notes/crossed-corners.md).
- At the crossed corner ss, 1.71 V, -40 C with low resistors, outside the four corners of
  the limits file, the preamp gain inside the network is 3.43, under 3.5
  (doc/notes/crossed-corners.md, `make crossed` on commit b9dcacc).
- Noise enters only the model, as an estimate. The transistor benches are noiseless.
- Only the folder bank is drawn. The other analog blocks, the preamp array and its
  network included, and the floorplan of the whole IP are schematics with estimated wire
  loads, and the back end's layout is the flow's.
- No Monte Carlo of the trim DAC was run.
- The bias's start-up boost is large, about 10,300 um2 of PMOS gate, 5,700 um2 of NMOS
  gate and 2,900 um2 of res_high_po (widths times lengths in spice/bias.spice), and is not
  drawn. Its copies' mismatch enters only while BOOST is high and was not simulated.
- The wake-up was run with EN at one phase of CLK on the whole converter; the back end's
  benches cover EN at several phases.
