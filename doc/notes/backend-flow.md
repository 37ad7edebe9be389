# Back end through OpenROAD

We take rtl/backend.sv through the stock OpenROAD-flow-scripts on sky130hd with `python3 flow/run_flow.py`. Synthesis reads the SystemVerilog through the slang frontend. The clock is 10 ns on `clk`, and the flow repairs against two corners, ss_100C_1v60 (slow) and ff_n40C_1v95 (fast), with 0.5 ns of setup margin and 0.1 ns of hold margin. The core is placed at 35 % utilisation with a placement density of 0.55.

After routing the script times 6_final.odb itself in OpenROAD, one corner at a time. The slow Liberty is timed with parasitics extracted by OpenRCX from the kit's max rules (rules.openrcx.sky130A.max.calibre), and the fast Liberty with the min rules. Both runs use propagated clocks and a derate of 0.95 early and 1.05 late. The worst of setup and hold at each corner gives the rows flow_slack_slow and flow_slack_fast.

## I/O budget

| Ports | Max delay | Min delay | Origin |
|---|---|---|---|
| fine[15:0], coarse[5:0] in | 7.0 ns | 5.0 ns | comparator latches, which decide after the falling edge of CLK |
| rst_n, test_mode, strobe in | 3.0 ns | 0.5 ns | microcontroller registers |
| code[5:0], over, under, scan_out out | 3.0 ns | 0.5 ns | microcontroller registers |

The comparator inputs cannot change before mid-period. Their maximum leaves 2 ns after the falling edge for the comparator clock, the slowest decision (565 ps at ss_cold) and the wire. Every input is driven by a sky130_fd_sc_hd__buf_2, every output carries 10 fF, and the clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

## Results

From `signoff sim signoff/fold_adc.toml flow --out build/flow_sim` with NUM_CORES=2, on the back end with the primed register. Two earlier runs of one RTL, by hand and through signoff, gave identical figures.

| Figure | Value |
|---|---|
| route_violations | 0 |
| setup_slow_ns, hold_slow_ns | 0.351, 0.549 |
| setup_fast_ns, hold_fast_ns | 2.684, 0.231 |
| slack_slow_ns, slack_fast_ns | 0.351, 0.231 |
| area_um2 (standard cells, taps included) | 3114 |
| cells (96 tap cells included, fill excluded) | 370 |
| die_area_um2 | 8758 |
| power_mw | 0.614 |
| wall time, CPU time | 317 s, 415 s |

The worst setup path runs from fine_q[6] through the bubble correction and the full-adder count of the thermometer code to code[3], and arrives at 9.67 ns at the slow corner. The worst hold path at the fast corner is a scan register that feeds its own value back through the enable logic. Power is the larger of the two corners in the flow's report_power (0.422 mW slow, 0.614 mW fast), with the flow's default switching activity, so it is an estimate.

Pin access, repair after global routing and detailed routing take about 200 s of the 261 s that the flow itself runs. NUM_CORES sets the flow's threads and defaults to 4.

With 0.1 ns of setup margin the flow closed without the derate, and on the back end before the primed register the slow corner then came out at 0.074 ns with it. The 0.5 ns margin covers the 5 % derate on the longest path, which took the slack to 0.418 ns on that RTL and 0.351 ns on the present one.
