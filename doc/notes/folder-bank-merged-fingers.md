# Folder bank extraction with merged fingers

Magic writes every finger of the drawn folder bank as a transistor of its own, so the extraction holds 280 MOSFETs where spice/folder_bank.spice has 60 instances. `make merged` takes Magic's netlist (`signoff extract signoff/folder_bank.toml folder_bank`) and writes build/extracted/folder_bank_merged.spice with tools/merge_fingers.py. Fingers are merged when their gate, drain/source pair (either way round), bulk, model, W and L agree. Every other device, resistor and capacitor is copied unchanged.

A group of N fingers becomes one instance of a single finger with `m=N mult=N`. The junction areas and perimeters are summed per side, with reversed fingers swapped first, and divided by N, so the N copies carry exactly Magic's junctions on each net. The bank comes out as 20 tails of 10 fingers and 40 pair halves of 2 fingers, with all 826 capacitors (896 fF) kept.

`mult` is needed as well as `m`. Copies made with `m` share one mismatch draw, and the kit divides that draw by sqrt(l*w*mult), so `m` alone gives the group the spread of a single finger.

## Device checks

With mismatch off, a tail fed from a 20 uA reference of two w=3 fingers draws 97.997 uA at tt as ten separate fingers, as one instance with `m=10 mult=10` and as one w=30 nf=10 instance alike (drain at 0.5 V).

For the spread we ran 300 instances of each form in one deck at tt (fixed seed, tail gate at 0.75 V, pair gate at 1.0 V, drains at 0.5 V).

| Form | Tail current | Tail sigma | Pair current | Pair sigma |
|---|---|---|---|---|
| Separate fingers | 82.33 uA | 0.507 % | 244.66 uA | 0.423 % |
| m and mult | 82.27 uA | 0.534 % | 244.73 uA | 0.434 % |
| m only | 82.31 uA | 1.838 % | | |
| nf instance (w=12 nf=2) | | | 244.73 uA | 0.434 % |

The sigmas of separate and merged fingers agree within the 4 % that 300 samples resolve.

## Bench results

Same corner, Magic's netlist against the merged one (`signoff sim ... -j 1`). The folder bandwidth was read by running the folder_bank deck again with the merged subcircuit put in, since signoff/folder_bank.toml stays on Magic's netlist.

| Figure | Corner | Magic | Merged | Allowed move |
|---|---|---|---|---|
| folder_bandwidth | ss_hot | 233.9723 MHz | 233.9723 MHz | |
| bandwidth | ss_hot | 116.6607 MHz | 116.6608 MHz | 1.7 MHz |
| latch_bandwidth | ss_hot | 110.8799 MHz | 110.8800 MHz | 1.1 MHz |
| preamp gain_min, gain_max | tt | 4.0728, 4.1315 | 4.0728, 4.1315 | 0.04 |
| offset crossing_rms, comparator_worst_rms, nominal devices | tt | 0.017676, 0.0022037 LSB | 0.017676, 0.0022037 LSB | |
| ramp codes, 64 samples | tt | 0 LSB error, no missing code | identical codes | |
| hold_gain_error | tt | 0.289348 % | 0.287880 % | 0.00107 % |
| hold_settling | tt | 0.0931 LSB | 0.0928 LSB | 0.0088 LSB |
| hold_time_constant | tt | 310.451 ps | 311.155 ps | 48 ps |
| offset_sigma, 5 samples | tt | 0.1581 LSB | 0.1466 LSB | 0.015 |
| transition_offset, 5 samples | tt | 0.1677 LSB | 0.1679 LSB | 0.014 |
| comparator_input_offset, 5 samples | tt | 0.0631 LSB | 0.0699 LSB | 0.0033 |

Two rows move by more than a tenth of their margin, and neither move comes from the merged devices:

- hold_gain_error moves with the time steps. With reltol = 1e-6 the track_hold deck gives 0.294348 % on Magic's netlist and 0.294359 % on the merged one. Reversing the order of Magic's own devices, with nothing else changed, moves it from 0.289348 to 0.289435 % (track-hold-gain-reltol.md).
- The mismatch samples are drawn again. AGAUSS takes its numbers in the order in which the subcircuits are expanded, and the bank, with 60 draws in place of 280, comes before the comparators in every deck. Every fixed seed therefore gives different comparators and a different bank. With the static chain moved after the comparators in a copy of the offset deck, so that only the bank's own draws differ, the 16 comparator thresholds of each of the 5 samples were equal on both netlists. The three rows then came to 0.1453 against 0.1512, 0.1537 against 0.1591 and 0.06691 against 0.06716 LSB, all within a tenth of their margins.

Because a row that moves by more than a tenth of its margin keeps the old setting, signoff/fold_adc.toml still simulates Magic's netlist. To switch, `extracted = "build/extracted/folder_bank_merged.spice"` goes on the folder_bank [[cell]], and the Makefile targets that run signoff must depend on the merged netlist.

## Run time

CPU seconds of one `signoff sim` run on the shared machine. The iteration and time point counts come from the same decks run again with `rusage all`.

| Bench | Corner | Magic | Merged | Iterations (time points) |
|---|---|---|---|---|
| bandwidth | ss_hot | 16.6 s | 12.1 s | 383 and 383 |
| preamp, both decks | tt | 98.4 s | 35.3 s | tt deck 7,007 (2,674) and 6,935 (2,638) |
| offset, nominal devices | tt | 49.5 s | 45.9 s | |
| offset, a mismatch sample | tt | 48 to 54 s | 35 to 43 s | |
| track_hold, both decks | tt | 124.0 s | 108.5 s | tt deck 5,849 (1,301) and 5,863 (1,303) |
| ramp | tt | 575.6 s | 499.0 s | |

The Newton iterations hardly change, so the saving is the cost of each iteration. It is largest in the preamp bench and about 13 % in the whole-converter ramp.

## Match of a given netlist

signoff accepts the merged netlist through `extracted` on the folder_bank [[cell]], and its netgen run on it reports a unique match. The netlists of that run carry connections and device classes but no sizes (`property parallel none`), so a wrong `m`, W or junction is not caught there. The tests in tests/test_merge_fingers.py hold the finger counts, the sizes and the per-side junctions.
