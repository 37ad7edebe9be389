# Back end through OpenROAD

We take rtl/backend.sv through the stock OpenROAD-flow-scripts on sky130hd with `python3 flow/run_flow.py`. Synthesis reads the SystemVerilog through the slang frontend. The clock is 10 ns on `clk`, and the flow repairs against two corners, ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), with 0.5 ns of setup margin and 0.3 ns of hold margin. The clock tree is built from clkbuf_4 and clkbuf_8 only, because the tree ahead of the root clock gate keeps running while EN is low, and clkbuf_16 took the back end's EN-low power from 125 to 221 uW. The core is placed at 35 % utilisation with a placement density of 0.55.

After routing the script times 6_final.odb itself in OpenROAD, one corner at a time. The slow Liberty is timed with parasitics extracted by OpenRCX from the kit's max rules (rules.openrcx.sky130A.max.calibre), and the fast Liberty with the min rules. Both runs use propagated clocks and a derate of 0.95 early and 1.05 late. The worst of setup and hold at each corner gives the rows flow_slack_slow and flow_slack_fast.

## I/O budget

| Ports | Max delay | Min delay | Origin |
|---|---|---|---|
| fine[15:0], coarse[5:0] in | 7.0 ns | 5.0 ns | comparator latches, which decide after the falling edge of CLK |
| rst_n, test_mode, strobe in | 3.0 ns | 0.5 ns | microcontroller registers |
| en in | false path | false path | asynchronous, passes the two-flop synchronizer |
| code[5:0], over, under, valid, scan_out out | 3.0 ns | 0.5 ns | microcontroller registers |
| boost out | false path | false path | drives the analog bias, which it enables for about 100 ns |

The comparator inputs cannot change before mid-period. Their maximum leaves 2 ns after the falling edge for the comparator clock, the slowest decision (565 ps at ss_cold) and the wire. Every input is driven by a sky130_fd_sc_hd__buf_2, every output carries 10 fF, and the clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

## Results

From the flow bench of the CI run of commit ee6ec01, on the back end with EN, the root clock gate (sky130_fd_sc_hd__dlclkp_1) and the wake-up counter (WAKE_CYCLES 12, BOOST_CYCLES 10).

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slow_ns, hold_slow_ns | 0.235, 0.245 |
| setup_fast_ns, hold_fast_ns | 2.938, 0.282 |
| recovery_slack_slow_ns, removal_slack_slow_ns | 6.792, 1.397 |
| recovery_slack_fast_ns, removal_slack_fast_ns | 8.694, 0.473 |
| slack_slow_ns, slack_fast_ns | 0.235, 0.282 |
| area_um2 (standard cells, taps included) | 4347 |
| cells (tap cells included, fill excluded) | 475 |
| die_area_um2 | 10490 |
| power_mw | 0.613 |
| power_en_low_uw | 124.2 |
| wall time, CPU time | 265 s, 338 s (two cores) |

Recovery and removal are the checks of the flops that the synchronized EN resets asynchronously, timed on the gated clock. The gated clock reaches the flops about 1.4 ns after CLK, so the microcontroller's inputs with their 0.5 ns minimum delay need hold buffers: with 0.1 ns of hold margin in the flow the derated hold slack was 0.053 ns slow and 0.034 ns fast (BOOST_CYCLES 9, run by hand), and with 0.3 ns it is 0.245 and 0.282 ns. The setup slack at the slow corner fell from 0.351 to 0.235 ns with the clock gate's latency.

The EN-low power comes from report_power with the EN-low state set as switching activities (inputs quiet, every flop output and the clock gate's output held), because set_case_analysis on en crashed OpenSTA's power report. What remains is the clock tree ahead of the gate and the two synchronizer flops. Power is the larger of the two corners in the flow's report_power with the flow's default switching activity, so both figures are estimates.

With 0.1 ns of setup margin the flow closed without the derate, and on the back end before the primed register the slow corner then came out at 0.074 ns with it. The 0.5 ns margin covers the 5 % derate on the longest path.
