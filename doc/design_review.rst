Design review
=============

The plan was read before any circuit was drawn, by readers who had no part in it, each
looking for one kind of failure: ordinary operation at tt, the limits, errors and mode
changes, and the budgets. Each finding below came with a concrete failing case worked by
hand. The plan was changed as shown, and no limit of the specification was eased.

Severity: B blocks a binding row, M eats the margin of a row, m is minor.

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - R1
     - With a fixed tail current and res_high_po loads the preamp gain follows gm/ID
       (about 1/T) and the resistor corners (14 %, 514 ppm/K): 4.5 at tt becomes about
       6 at ss_cold and 3.4 at ff_hot.
     - B
     - Preamp tails from an open-loop dVGS/R cell, so gm is about ln(K)/R and the gain
       is a ratio of two res_high_po resistors. No loop, so no start-up.
     - ``preamp`` bench, rows preamp_gain_min and preamp_gain_max at every corner
   * - R2
     - At ss, 1.71 V, -40 C with the input at the bottom of the range, the tail of an
       end preamp has -40 to +50 mV of saturation margin.
     - B/M
     - lvt input pairs at an inversion coefficient of 0.3 or less, weak-inversion tails,
       50 mV of margin; the input devices are checked at a common mode of 1.15 V too.
     - ``preamp`` bench, row preamp_tail_margin at 1.71 V and -40 C; input_margin_mv
   * - R3
     - A 64-sample ramp in 64 cycles never outputs codes 62 and 63, because their codes
       leave the back end after the run ends.
     - B
     - 68 cycles: lead-in, reset, 64 samples and two of latency.
     - ``ramp`` prints samples_decoded; ``tests/test_codes.py`` fails on missing samples
   * - R4
     - Charge injection of a plain TG raises the hold gain by 0.6 % at tt and up to
       2.5 % at ff_hot, which moves the end transitions by up to 0.8 LSB.
     - B
     - Half-size complementary dummies in antiphase, hold gain error within 0.3 %.
     - ``track_hold`` bench at tt, ff_hot and ss_cold; ramp rows at every corner
   * - R5
     - The first offset budget left out the folder tails, folder loads and preamp loads,
       and gave 0.27 to 0.33 LSB against the 0.3 LSB limit.
     - M
     - Minimum sizes for every matched device; 0.22 LSB on paper.
     - ``offset`` bench, row offset_sigma over 20 fixed seeds
   * - R6
     - The SNDR sum was added wrong: 35.5 dB, not 36.5 dB.
     - M
     - Corrected table, 36.2 dB with 0.12 LSB of static crossing error.
     - model_sndr rows; the model is not built yet and stands in signoff/pending
   * - R7
     - Whole-circuit runs of 15 minutes and a trim read through the serial scan put CI
       past its time.
     - m/B
     - Whole-circuit runs of at most 10 minutes, a trim search in one ngspice process
       that reads the latches directly, and the model run inside the ramp bench.
     - ``cpu_seconds`` printed by ramp, sine and trim; CI wall time
   * - R8
     - At x = 0.2 the coarse comparator at 0 disagrees with t_0 about 16 % of the time
       and raises UNDER for an input inside the range (OVER at 63.8 likewise).
     - m
     - UNDER only when 32c + f < 0 and t_0 = 0, OVER only when 32c + f > 63 and t_0 = 1.
     - ``tests/rtl/backend_tb.sv``, both orders
   * - R9
     - No configuration of kind analog was planned for the drawn folder bank, so nothing
       would run DRC or LVS on it.
     - B
     - signoff/folder_bank.toml of kind analog with one row on the folder bank alone,
       locked when the drawing starts.
     - signoff/folder_bank.toml (DRC, LVS, row folder_bandwidth); planted layout fault
       folder_bank_ring_tap

A second reading of the plan and the specification, again by hand, added two cases.
Both held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - S1
     - The plan named no trim search. A part whose end transitions sit at 1.3 and 63.3
       has no full-scale error, but the trim moves the two ends in opposite
       directions: a search on the last transition alone takes it to -0.6 LSB, and a
       search that waits for both ends to flip finds no code. A bench without
       mismatch has symmetric ends and cannot show this.
     - B
     - Each end is searched on its own (the smallest code at which x = 1 reads 1, and
       the smallest at which x = 63 reads 62), the limit code stands where an end never
       flips, and the trim is the mean of the two codes (benches/trim.py).
     - ``trim_offset`` bench, 0.3 LSB at both ends, row trimmed_full_scale_offset
   * - S2
     - The SNDR row would run the model on the crossings of nominal devices. With the
       plan's own 0.22 LSB of random crossing offset the error sum rises from 0.332 to
       0.399 LSB rms and SNDR falls to 34.6 dB; at the 0.3 LSB that offset_sigma allows
       it is 33.6 dB, below the 34 dB row, while both rows pass.
     - M
     - The gated model run takes the fixed-seed mismatch crossings of the offset bench
       at the same corner; the nominal run is for information only.
     - not built yet: the rule stands in the model's row in signoff/pending

Review of the first cut
-----------------------

The first cut met every transistor row of the limits on the schematic. A reading of its
netlists, benches and clean-clone run, with cases of its own run outside CI, found the
following. Each was worked with a failing case, and the fix was then run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - V1
     - The fine comparator alone had 13.2 mV sigma of offset at tt. The fine signals cross
       zero at 2.1 to 3.3 V/V from the input, so this is 0.29 to 0.4 LSB, and with the
       crossing offset the transitions move by about 0.31 LSB sigma. The SNDR sum then
       falls to about 33.5 dB, under the 34 dB row.
     - B
     - A static gain stage (NMOS pair W=6 L=0.75 on 26 kOhm res_high_po loads, gain
       about 5.8) ahead of the strong-arm, which divides the latch offset by its gain.
       The coarse comparators keep the plain strong-arm (coarse_comparator), which has
       8 LSB of margin at the inner thresholds.
     - ``offset`` bench, row comparator_input_offset (at most 0.1 LSB through the
       shallowest slope, mean of 20 samples); ``comparator`` bench
   * - V2
     - The offset bench left the comparators out, and the comparator bench's +-12 mV
       window could not hold a draw beyond one sigma, so 23 of 24 mismatch runs were void.
     - M
     - The offset bench also searches the thresholds of 16 fine comparators in the same
       sample and prints transition_rms_lsb. The comparator bench ramps over 5 sigma of
       each cell and fails when no flip is found.
     - rows transition_offset and comparator_input_offset; ``tests/test_offset.py``
   * - V3
     - The track_hold bench settled a 0.92 V step to 0.83 LSB at ss_hot and 0.89 LSB at
       ss_cold, and the converter read 62 and 1 for code centres 63.5 and 0.5 at ss_hot.
     - B
     - Transmission gates 1.5 times wider, preamp input devices at W=44 L=0.35, a close
       delay of gate delays, and the track_hold bench loaded by the real static chain.
     - rows hold_settling and step_code_error at every corner
   * - V4
     - No whole-converter run had mismatch, although a transition is often more than half
       an LSB off.
     - M
     - The ramp bench runs three fixed-seed mismatch samples at tt.
     - rows ramp_mismatch_code_error and ramp_mismatch_missing_codes
   * - V5
     - benches/chain.inc repeated the static chain of spice/fold_adc.spice.
     - m
     - spice/static_chain.spice holds bias, ladder, preamps and folder bank, and both the
       top and the benches instantiate it.
     - every bench
   * - V6
     - The effective sampling instant is about 0.4 ns before the rising CLK edge at tt.
     - m
     - Given in the datasheet.
     - doc/datasheet.md

Review of the comparator gain stage
-----------------------------------

The gain stage of V1 changes the architecture, so it was read again by a reviewer who had
no part in it, with the requirements, the plan and the new cell, and with short runs of the
reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - C1
     - The bandwidth row reads the ring node, but the latch decides on the gain stage's
       outputs behind 26 kOhm. With the extracted bank the latch input was at 103.5 MHz at
       ss_hot against 108.2 MHz at the ring, and 102.0 MHz at ff with high resistors and
       capacitors at 1.71 V and 85 C.
     - M
     - The bandwidth bench also prints latch_f3db_mhz, held at 100 MHz at the slow corners.
       The preamp input devices went to W=44, which raised both figures.
     - row latch_bandwidth
   * - C2
     - The ring common mode is 0.907 V at ss_hot, where the gain stage's tail had 10 mV
       above VDSAT. The comparator bench ran at 1.1 V at every corner.
     - m
     - Tail and reference twice as wide (VDSAT about 0.12 V), and the comparator bench
       runs the fine cell at VDD - 0.8 V.
     - ``comparator`` bench, metastability rows at tt and ss_cold
   * - C3
     - With the first cut's track-and-hold, the lag of the gain stage added about 3 mV to
       the first full-scale sample at ss_hot. The cause was the track-and-hold settling.
     - m
     - None beyond V3.
     - row step_code_error at every corner

Review of the built specification
---------------------------------

With every row of the specification printing in CI, the netlists, benches and a clean-clone
CI run were read again, and whole-converter cases were run outside CI with the extracted
folder bank (full-scale steps at 125 MS/s, random code centres with and without mismatch,
far out-of-range inputs at both trim ends, an input held on a transition, sines near 25 and
40 MHz). None gave a code more than 1 LSB off. The findings below remained.

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - W1
     - A clean-clone CI took 165 CPU-minutes, 27 minutes on 8 cores and 73 minutes on
       two. Another machine spent 336 CPU-minutes on the same work, which is about 150
       minutes on two cores, past the 120 minutes after which a CI run is void.
     - B
     - CPU cut bench by bench with every row, corner, sample and fault kept: trtol 3 and a
       1 ns maximum step in the whole-converter decks (ngspice forces trtol 1 with XSPICE
       devices), no DC sweep and source stepping in the static chain, a shorter trim search,
       a converter-loaded track_hold deck with a 50 ps step, and a model bench without its
       nominal-device sine (doc/notes/ci-time.md). Not met yet: the CI run of 0f803d8
       took 91.7 minutes and 179.8 CPU-minutes pinned to two cores of its machine.
     - ``.ci/run`` prints the CPU minutes and wall time of ``make test`` and keeps them
       in build/ci-time.txt; one run pinned to two cores (doc/notes/ci-time.md)
   * - W2
     - The preamp bench's DC sweep of 137 points took 91 s at tt, because every point
       fell back to gmin stepping under the kit's HSPICE compatibility mode. With the
       preamp fault's reruns this was 24 CPU-minutes of CI.
     - M
     - In that mode ngspice solves each point of a DC sweep as a fresh operating point,
       which this chain reaches only by stepping. The preamp bench steps its input as a
       staircase in one transient, the static chain's operating points go straight to
       source stepping, and the offset ramp takes points every 0.2 LSB. The gains moved
       by less than 0.0001 (doc/notes/dc-sweep-gmin.md).
     - ``preamp`` bench, rows preamp_gain_min, preamp_gain_max and preamp_tail_margin;
       offset rows
   * - W3
     - A full-scale step at ss_hot left about 0.18 LSB in the whole converter, 1 ns into
       hold, where the track_hold bench printed 0.16 LSB.
     - m
     - The bench carries the 16 fine and 6 coarse comparators on CLKCMP, the converter's
       wiring on PHI and PHIB, an input step during hold, and reads the held values at the
       comparator edge: 0.184 LSB at ss_hot. The coarse comparators' kickback through the
       preamps moves the hold gain error to 0.289 % at tt, inside its 0.3 % limit
       (doc/notes/track-hold-comparator-edge.md).
     - row hold_settling and hold_gain_error at every corner
   * - W4
     - The fine comparator's gain-stage outputs jump by up to 0.6 V at each clock edge, and
       the ring nodes by about 50 mV. No code error came of it.
     - m
     - None in the schematic. The drawn comparator keeps the kickback of its two halves
       equal, and its bench prints the ring disturbance once the cell is drawn.
     - ``comparator`` bench, from the comparator's drawing step
   * - W5
     - The pending row hold_gain_error_cold_high_supply kept its three attempts in one
       note, and signoff's out_of_reach wants a record of each.
     - m
     - Each attempt is a record with its diff, its command and its figures
       (doc/records/hold-gain-cold-1.md to -3.md), named by the row's out_of_reach. The
       row stays printed as missed.
     - row hold_gain_error_cold_high_supply in CI

Review of the plan for the preamp array
---------------------------------------

The plan for the next drawn block, the preamp array, was read with the two-core CI budget,
the tool notes and the locked rows. The array waits for a CI with room for it, and each
finding below is carried by the step that draws it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - P1
     - Magic writes each finger as a transistor, so the drawn array has about 1,340
       transistors against 126 instances today. A whole-converter run would grow from
       about 1,140 MOSFETs to about 2,400, which takes a CI cut to about 110 CPU-minutes
       back to 230 to 300.
     - B
     - The cost of a whole-converter run per MOSFET is measured now (doc/notes/ci-time.md).
       The array's fingers are merged back into nf devices in an extraction of the
       project's own, or CI keeps measured room for them.
     - ``.ci/run``'s CPU and wall time pinned to two cores, at the array's step
   * - P2
     - A limits file locked before the array exists turns the lock check red in every
       CI run until then.
     - B
     - The array's limits file is locked when its step starts.
     - the lock check, at the array's step
   * - P3
     - Once the array is a leaf cell and extracted, the fault that halves a preamp load in
       the schematic is no longer simulated, the preamp bench's reads of device internals
       fail on renumbered devices, and benches/folder_bank.sp no longer finds the preamps.
     - B
     - The circuit fault moves to a block that stays a schematic, the margins come from
       node voltages or a replica, and the folder bank bench includes the array.
     - faults check, preamp and folder_bank benches, at the array's step
   * - P4
     - A gain row cannot see capacitance-only wiring, and tails extracted as 20 separate
       fingers against a reference written as one nf device would take the gain at ff_hot
       from 3.92 to about 3.6.
     - M
     - The array's own row is its bandwidth, and the NPRE reference is written in the
       form the tails extract, as was done for NFOLD.
     - preamp_array_bandwidth and preamp_gain_min, at the array's step
   * - P5
     - A row met today could be sent to the pending list after three attempts at a
       drawing step, and CI would stay green while it missed.
     - B
     - A row met before a drawing must be met after it. Only a row never met may stand as
       pending after three attempts.
     - every met row in CI

Review of offset averaging
--------------------------

The plan to average the preamp offsets with resistors between neighbouring outputs was
read with a resistive model of the 21 outputs. Each finding changed the plan, and each is
covered by a run of the built network.

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - A1
     - Dummies on the end taps cross at x = 0 and 64 like the end preamps, so at x = 0
       the network pulls P0 up by more than 2 LSB whatever the resistors, and the best
       outer resistors still leave about 0.8 LSB on transitions 1 to 16: code 18 and 45
       missing, the trim out of range, UNDER raised at the code-0 centre.
     - B
     - Dummies that cross outside the range (at -4 and -12, 68 and 76), each a preamp on
       the end taps plus a pair set between the end tap and a tap one or three steps in,
       with the step set's tail current put back by PMOS sources; two sized outer
       resistors and a shunt across the outer dummy as the termination.
     - ``offset`` bench rows nominal_transition_error and end_crossing_error at every
       corner; the trim bench's end transitions at codes 0, 16 and 31 (tt); ramp and trim
       rows
   * - A2
     - The neighbours at 4 and 8 LSB are on the curved part of their transfer, so the
       gain inside the network is 0.75 to 0.9 of a lone preamp's and falls under 3.5 at
       ss_cold; a longer load to make it up pushes the upper input pairs of a saturated
       preamp at ss_hot and 1.71 V toward triode.
     - B
     - R_A = R_L, which loses less gain, and loads 3 % longer; the preamp bench prints the
       preamps' and the dummies' input margins apart.
     - ``preamp`` rows preamp_gain_min and preamp_gain_max at every corner, input_margin_mv
       at ss_hot; ``bandwidth`` rows bandwidth and latch_bandwidth
   * - A3
     - The network dilutes the ladder fault (segment 5 doubled), so it would no longer fail
       model_sndr and the faults check would fail.
     - B
     - Every fault runs again with the network. The circuit fault that must move a figure
       of the model is now a fine comparator input device drawn narrow, a slip that moves
       every transition and that the network, which sits before the comparators, cannot
       dilute.
     - the faults check: comparator_input_narrow fails model_sndr at both slow corners

Review of power-down
--------------------

The plan for EN and VALID was read with gate areas and line currents of the built bias,
and with the back end's reset and clock as they were. Each finding changed the plan, and
each is covered by a run of the built mode.

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - D1
     - From all-off each bias line slews rather than settles: NPRE carries the gates of
       the preamp tails and charges on about 10 uA, NFOLD and PTRIM on 20 uA, so at
       ss_cold the first code within 1 LSB would come 30 to 100 cycles after EN.
     - B
     - A start-up boost in the bias: for each slow line a branch of K copies of its feed
       and its diode, tapped onto the line while BOOST is high, so the line charges K
       times faster toward its own voltage. The back end holds BOOST from EN's rise to
       cycle 12, and VALID low until cycle 15.
     - ``wake`` row wake_up_cycles at every corner
   * - D2
     - The back end reset only synchronously: CODE and OVER stayed on the pins through a
       power-down, the outputs were unknown at power-on with no clock, EN rising in the
       setup window let flops leave reset on different edges, and comparators deciding
       on their offsets during wake-up raised flags.
     - B
     - EN low resets the back end asynchronously through a two-flop synchronizer that
       releases every other flop on one edge; a wake-up counter holds CODE at 0, both
       flags and VALID low.
     - ``reset`` row backend_reset (EN low with no clock edge, EN rising at several
       phases); ``logic`` row backend_bench; ``flow`` recovery and removal slacks
   * - D3
     - An off current read with CLK running counts the back end's clock tree, which
       ngspice does not see, and an IBIAS drawn from VDD puts 20 uA into the figure of a
       perfect part.
     - B
     - The back end's clock is gated at its root on the synchronized EN; the row is read
       with CLK stopped and IBIAS from its own supply, and the figure with CLK running
       and the flow's power with EN low are printed beside it.
     - ``power_down`` row power_down_current (tt) and its printed ff_hot figure;
       ``flow`` power_en_low_uw
   * - D4
     - The dVGS/R cell's gate and each comparator's bias node, left unpulled, drain
       through their own diodes, about 1.1 to 1.6 uA at tt.
     - B
     - Every diode node of the bias is pulled to its off rail, and each comparator cuts
       its resistor reference with a series switch and pulls its bias node to VSS.
     - ``power_down`` row power_down_current; the planted fault
       comparator_switch_polarity fails it
   * - D5
     - Three wakes a corner of 36 cycles plus 30 cycles for the current would add about
       37 CPU-minutes to CI.
     - B
     - One wake a corner from the EN-low operating point with the input stepping between
       three levels, 20 cycles; the off current from the EN-low operating point over 10
       cycles at two corners.
     - CI time in doc/notes/ci-time.md

Review of the chain bandwidth
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 6 30 18

   * - ID
     - Failing case
     - Sev.
     - Fix
     - Covered by
   * - B1
     - At ss_hot the chain read 95.9 MHz at x = 14: reference gates couple the pairs'
       common sources into the ladder taps, 1.6 to 2.5 kOhm.
     - B
     - 1 pF MIM from TAP1 to TAP15 to VSS.
     - ``bandwidth``, 63 transitions
