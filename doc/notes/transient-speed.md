# Whole-converter transient settings

The whole-converter benches (ramp, ramp125, sine and step in benches/convert.py, scan in benches/scan.py) simulate about 1,140 MOSFETs with the back end in d_cosim. Three quarters of a run is spent loading the sky130 devices, so the CPU time follows the number of Newton iterations. Every run prints newton_iterations, time_points and rejected_points next to cpu_seconds, and settings are compared by those counts because the shared machines make seconds noisy.

Both scripts write their decks through converter_deck in convert.py, so the settings below are kept in one place.

## Settings

| Setting | Before | Now |
|---|---|---|
| Solver | KLU | KLU |
| trtol | 1, forced by ngspice for XSPICE devices | 3 (`set xtrtol=3`) |
| Maximum step | 500 ps | 1 ns |
| First step | 20 ps | 20 ps |
| End of the conversion runs | samples + 4 cycles | samples + 3.5 cycles |
| Scan schedule | strobes at edges 4, 27, 50, 72.5 cycles | strobes at edges 3, 25, 47, 69.5 cycles |

The first sampling edge is edge 1. The back end has a synchronous reset, so edge 0 must fall inside the reset and the lead-in cannot be shorter. The last code of a conversion run is read 0.1 period before the new end. In the scan bench a strobe now follows the last shift of the word before it, because the scan register is empty after 21 shifts. All three DC inputs, strobes and the 66 shifted bits are still run.

Earlier, the SPARSE solver with a 50 ps maximum step needed about 1.3 s of CPU per ns of simulated time. KLU and a longer maximum step brought the 68-cycle ramp at tt to about 400 s.

## How settings were judged

We ran the old and new decks at the same corner with extra saved nodes and compared:

- the held differential (holdp - holdn) 100 ps before every falling CLK edge, in LSB,
- the folder outputs s0 to s15 and the coarse preamp outputs at the same instants, divided by their largest change for one ramp step (46 to 52 mV per LSB for the folders, 63 to 66 mV for the preamps),
- the output codes sample by sample, and the supply power.

A setting was taken only if no quantity moved by more than 0.05 LSB, no code changed and the power moved by less than 0.5 mW.

## Results

Counts and CPU seconds are for the converter's own ngspice run, on a shared machine with other jobs running. The ramp at tt also runs the model, and the whole bench went from 739 to 569 CPU seconds. The scan bench latched and shifted out the same three words as before.

| Bench | Corner | Newton iterations | Time points (rejected) | CPU s | Largest difference (hold, folder) | Codes |
|---|---|---|---|---|---|---|
| ramp | tt | 55,498 to 37,708 | 15,179 (3,640) to 9,483 (2,056) | 484 to 362 | 0.012, 0.012 LSB | 64 of 64 equal |
| ramp125 | tt | 37,319 after | 9,360 (2,058) after | 490 to 338 | not measured | 64 of 64 equal |
| step | tt | 17,043 to 11,217 | 4,676 (1,167) to 2,841 (623) | 161 to 113 | 0.008, 0.007 LSB | 16 of 16 equal |
| step | ss_hot | 16,248 to 10,817 | 4,491 (1,092) to 2,730 (559) | 167 to 108 | 0.005, 0.006 LSB | 16 of 16 equal |
| step | ss_cold | 18,190 to 12,568 | 4,942 (1,215) to 2,931 (619) | 190 to 132 | 0.010, 0.010 LSB | 16 of 16 equal |
| sine | tt | 28,798 to 19,151 | 7,797 (1,916) to 4,716 (1,040) | 285 to 180 | 0.009, 0.009 LSB | 32 of 32 equal |
| scan | tt | 56,269 to 36,857 | 15,415 (4,011) to 9,242 (2,294) | 523 to 340 | not measured | 66 of 66 bits equal |

The power at tt moved from 10.426 to 10.427 mW. Its window now ends at the end of the run, so it covers whole cycles.

With the new settings the ramp at ff_hot and ss_cold also gave a code error of 0 and no missing codes, in 34,956 and 40,406 iterations. The three mismatch samples at tt gave the same, in 37,780 to 38,174 iterations. We did not rerun the old settings at those corners or samples.

## Settings not taken

- trtol 7 cut the iterations of the step bench by 51 %, and trtol 5 by 43 %, but the coarse comparator then decided the wrong way (coarse-comparator-time-step.md).
- trtol 7 with chgtol 1e-15 decides correctly but saves 30 % on a 60 ns slice of the ramp, against 33 % for trtol 3.
- Gear integration at trtol 7 needed 53 % more iterations than trapezoidal.
- A 2 ns maximum step saved about 1 % over 1 ns.
- vntol 1e-5 and abstol 1e-10 saved under 1.5 %.
- A 1 ns input edge in place of 200 ps saved nothing, and leaving out the code bridges saved under 1 %.
