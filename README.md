# fold_adc

fold_adc is a 6-bit, 100 MS/s folding and interpolating ADC, a hard IP for a SKY130
microcontroller. It samples the inductor current of a digital power controller's
peak-current loop. The input is 1.0 V peak-to-peak differential about a 0.9 V common
mode (1 LSB is 15.625 mV), the supply is 1.71 to 1.89 V and the temperature -40 to 85 C.
The clock, a 20 uA bias current and the two ladder voltages (0.65 and 1.15 V) come from
outside. Production test trims the full scale on five pins and reads the raw comparator
states through a scan mode.

```
 VINP/VINN -> track_hold -> preamp_array ---------------------------> folder_bank -> 16 fine comparators --+
                             17 preamps, 2 extrapolating dummies      (4 folders,                           +--> backend -> CODE[5:0]
                             at each end, averaging network R_A       ring by 4)                           |     OVER UNDER VALID
                                ^ taps        |                                                             |     SCAN_OUT
 VREFT/VREFB -> ladder + 5-bit trim DAC -------+   preamps at x = 0, 8, 24, 40, 56, 64 -> 6 coarse comparators --+       |
 CLK -> clock_gen (EN gate) -> T/H phases, comparator clock                                                      BOOST  |
 IBIAS -> bias (EN switches, start-up boost) -> preamp tails (dVGS/R cell), folders, DAC    <---------------------------+
 EN -> clock_gen, bias, fine comparators' references, backend (asynchronous reset, wake-up counter)
```

The track-and-hold holds while CLK is high. The comparators evaluate on the falling edge
of CLK, and the switches close again four gate delays later. The preamp tails come from an
open-loop dVGS/R cell, so the preamp gain is a ratio of two res_high_po resistors. A
res_high_po resistor equal to the load joins each pair of neighbouring preamp outputs, so
each crossing averages the offsets of its neighbours. The dummies at the ends cross at
x = -4 and -12 (68 and 76), each with a second pair set between the end tap and a tap
further in, and two sized resistors and a shunt terminate the network, so that the end
preamps see it as if it went on. Inside the network the gain at a crossing is 3.63 to 3.95 (schematic, CI run of 03df20b).
Four cross-coupled folders fold four times each, and a resistive ring interpolates by 4
between them, wrapping from F3 to the inverted F0, to give 16 fine signals. The back end decodes the cyclic
thermometer code with bubble correction and aligns it with the coarse comparators.

EN low powers the converter down: the bias lines go to their off rails, each fine
comparator cuts its resistor reference, the clock is gated where it enters clock_gen, and
the back end is reset asynchronously with its clock gated at the root. The converter then
draws 0.057 uA from VDD at tt with CLK stopped (power_down bench, schematic). After EN
rises, a start-up boost in the bias charges the bias lines until cycle 12, and the back end
raises VALID with the first code that is within 1 LSB, on cycle 15 at every corner
(wake bench, schematic, 100 MS/s). IBIAS and the ladder are not switched.

## Results

Every row of the specification prints a value in CI. The folder bank is drawn
(layout/folder_bank.py) and its extraction, capacitance only, replaces its schematic in
every bench; the other blocks are simulated from their schematics with estimated wire
loads. The Netlist column gives what the sign-off report says: "schematic" for the
transistor rows, because those other blocks are schematics, and for the model rows, whose
parameters come from block simulations of the same netlists; "configured" for the back
end's rows, which run its RTL in Icarus and its routed layout from the OpenROAD flow. The
drawn folder bank has a configuration of its own, signoff/folder_bank.toml, which passes
DRC, LVS and its row folder_bandwidth at every corner (245 MHz at ss_hot, 14,003 um2).
The kit's DRC decks that the sign-off runs do not check the implant's enclosure of
diffusion and tap (nsd.5a, psd.5a, 0.125 um), so `make layout-rules`
(tools/implant_check.py) checks the drawn folder bank for it in `make test`: no marker.

Two figures are missed and stand in signoff/pending, each after three recorded attempts:
the hold gain error at 1.89 V and -40 C, and the largest static transition error with
nominal devices at mid trim (0.118 LSB at ff_hot and 0.108 LSB at ss_hot against 0.1 LSB;
the chain read 0.109 and 0.095 LSB there before the averaging network, from the trim DAC's
mid code and the ring's interpolation pattern). Both are rows of the project's own. The
model's SNDR meets the 36 dB stretch row on its fixed mismatch draw (36.51 to 36.91 dB).
Of the six planted faults (four in circuits, one in the layout, one in the logic) five
are caught; the ladder fault is no longer caught by model_sndr, because the averaging
network spreads the crossings it moves, and is listed in signoff/pending.
The table is written by `make results` (tools/results_table.py) from the run's
spec/values.csv, here the CI run of `.ci/run` on a clean clone of commit 03df20b with an
empty HOME, pinned to two cores (`taskset -c 0,1`). It took 56.0 minutes and 110.2
CPU-minutes (build/ci-time.txt), and the yardstick of that machine, the ramp bench at
tt, took 236.1 s of CPU. A run of the same code an hour later on the same machine took
65.4 minutes, over the 60 minutes that a two-core machine allows, and the run of b850388,
with the same figures, took 129.2 minutes on a machine 2.24 times as slow by the
yardstick, past the 120 minutes after which a CI run is void (doc/notes/ci-time.md). The datasheet (doc/datasheet.md)
has the plots, the layout, the timing, the scan protocol and the trim procedure,
doc/model-records.md the model's long records, doc/design_review.rst the reviews, and
doc/notes/crossed-corners.md the runs at corners beyond the four locked ones.

<!-- results begin: written by tools/results_table.py -->
Figures of `signoff run signoff/fold_adc.toml`, worst over the corners run.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| ramp_code_error | at most 1 LSB | 0 | tt | schematic | met |
| ramp_missing_codes | at most 0 codes | 0 | tt | schematic | met |
| ramp125_code_error (stretch) | at most 1 LSB | 0 | tt | schematic | met |
| ramp125_missing_codes (stretch) | at most 0 codes | 0 | tt | schematic | met |
| sine_code_error | at most 1 LSB | 1 | tt | schematic | met |
| power | at most 16 mW | 11.73 | tt | schematic | met |
| bandwidth | at least 100 MHz | 108.8 | ss_hot | schematic | met |
| preamp_gain_min | at least 3.5 | 3.634 | ff_hot | schematic | met |
| preamp_gain_max | at most 6 | 3.948 | ss_hot | schematic | met |
| preamp_tail_margin | at least 0 mV | 37.11 | ss_hot temp=-40 vdd=1.71 | schematic | met |
| offset_sigma | at most 0.3 LSB | 0.1133 | tt, mean of 20 samples | schematic | met |
| trimmed_full_scale | -0.5 to 0.5 LSB | -0.398 | ff_hot temp=-40 vdd=1.89 | schematic | met |
| model_sndr | at least 34 dB | 36.51 | ss_hot | schematic | met |
| model_sndr_stretch (stretch) | at least 36 dB | 36.51 | ss_hot | schematic | met |
| model_agreement | at most 1 LSB | 0 | tt | schematic | met |
| scan_readout | at most 0 bits | 0 | tt | schematic | met |
| backend_bench | at most 0 tests | 0 | tt | configured | met |
| backend_reset | at most 0 outputs | 0 | tt | configured | met |
| flow_violations | at most 0 violations | 0 | tt | configured | met |
| flow_slack_slow | at least 0 ns | 0.2351 | tt | configured | met |
| flow_slack_fast | at least 0 ns | 0.2821 | tt | configured | met |
| step_code_error | at most 0 LSB | 0 | tt | schematic | met |
| ramp_mismatch_code_error | at most 1 LSB | 0 | tt sample 1 | schematic | met |
| ramp_mismatch_missing_codes | at most 0 codes | 0 | tt sample 1 | schematic | met |
| wake_up_cycles | at most 20 cycles | 15 | tt | schematic | met |
| power_down_current | at most 1 uA | 0.05704 | tt | schematic | met |
| power_down_current_hot (stretch) | at most 1 uA | 10.53 | ff_hot | schematic | missed |
| transition_offset | at most 0.3 LSB | 0.1322 | tt, mean of 20 samples | schematic | met |
| comparator_input_offset | at most 0.1 LSB | 0.06793 | tt, mean of 20 samples | schematic | met |
| nominal_transition_error | at most 0.1 LSB | 0.1177 | ff_hot | schematic | missed |
| end_crossing_error | at most 0.25 LSB | 0.1283 | ss_hot | schematic | met |
| latch_bandwidth | at least 100 MHz | 103.8 | ss_hot | schematic | met |
| trimmed_full_scale_offset | -0.5 to 0.5 LSB | 0.016 | tt | schematic | met |
| hold_gain_error | -0.3 to 0.3 % | -0.2226 | ss_hot | schematic | met |
| hold_gain_error_cold_high_supply | -0.3 to 0.3 % | 0.9286 | ff_hot temp=-40 vdd=1.89 | schematic | missed |
| hold_settling | at most 0.25 LSB | 0.02223 | tt | schematic | met |
| hold_time_constant | at most 900 ps | 248.3 | ss_cold | schematic | met |
| comparator_metastable_fine | at least 1 | 1 | tt | schematic | met |
| comparator_metastable_coarse | at least 1 | 1 | tt | schematic | met |
| switch_close_margin | at least 500 ps | 605.2 | ff_hot | schematic | met |
| switch_close_margin_cold | at least 500 ps | 521.5 | ff_hot temp=-40 | schematic | met |
<!-- results end -->

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the back end for the simulator and runs the typical conversion at tt (the ramp, with the model on the same ramp, and the sine), then prints its table. It took 5.5 minutes in a fresh clone of commit 03df20b with an empty HOME, on six cores beside a two-core CI run (the two simulations run side by side). |
| `make test` | Everything CI runs: the back end's unit bench in Icarus, the measurement scripts' tests (pytest), the implant rules on the folder bank's layout, then `signoff run` on every configuration in signoff/, and the pending list. It took 56.0 minutes pinned to two cores (110.2 CPU-minutes) in the CI run of commit 03df20b, against a bound of 60 minutes (doc/notes/ci-time.md); .ci/run prints both figures last and keeps them in build/ci-time.txt. |
| `make results` | Rewrites the table above from the last `signoff run`. |
| `make layout` | Draws the folder bank into build/layout/folder_bank.gds. |
| `make layout-rules` | Checks the folder bank's GDS for the implant enclosure of diffusion and tap, nsd.5a and psd.5a (tools/implant_check.py), which the kit's DRC decks leave out; part of `make test`. |
| `make merged` | Writes Magic's extraction of the folder bank with its fingers merged (build/extracted/folder_bank_merged.spice), which CI does not use yet (doc/notes/folder-bank-merged-fingers.md). |
| `make crossed` | Runs each block's shortest bench at the crossed corners of benches/crossed/corners.toml, outside CI. |
| `make power-down-blocks` | Runs the bias wake-up bench on the static chain and the off currents of one comparator and the clock generator at the four corners, outside CI. |
| `make records` | Runs the model's long records outside CI (linearity from a 1/64 LSB ramp, SNDR up to 50 MHz at tt, ss_hot and ss_cold) and rewrites doc/model-records.md and its plots. |
| `make plots` | Redraws the plots of the datasheet from the last `signoff run`. |

The tools are ngspice 45 with its shared library, Icarus Verilog, Yosys, the
OpenROAD flow scripts in $FLOW_HOME, Magic, Netgen, KLayout with its Python module in
$PYTHON_EXE, and the sky130A PDK in $PDK_ROOT. The Python packages are pytest, NumPy and
cocotb 2.1.0, which .ci/run installs from PyPI, and matplotlib for `make plots` and
`make records`.

The sign-off command `signoff` is a tool this project needs. It is installed on the
machine and is not part of this repository. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
signoff/pending with its reason.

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
| VALID | digital out | high from the first code within 1 LSB after EN rises (cycle 15), low while EN is low |
| SCAN_OUT | digital out | serial comparator states in test mode |

The analog top (spice/fold_adc.spice) brings out the 22 comparator latches FINE0..FINE15
and COARSE0..COARSE5, which the back end (rtl/backend.sv) registers, and takes BOOST from
the back end.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, the static chain and the analog top fold_adc |
| layout/ | the klayout.db script that draws the folder bank |
| rtl/ | back end and its d_cosim wrapper |
| model/ | real-number model of the analog part, and the model of the whole converter with the back end |
| flow/ | the back end through the OpenROAD flow on sky130_fd_sc_hd |
| benches/ | ngspice decks and the scripts that run and measure them |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit bench, cocotb bench and reset bench of the back end, tests of the measurement scripts, planted faults |
| doc/ | datasheet, design review, design notes |
