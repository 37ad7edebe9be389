.subckt clock_gen VDD VSS CLK EN PHI PHIB CLKCMP
* ENABLE GATE
* CLK is gated before it splits, so the comparator clock and the close delay carry the
* same two gate delays and the close margin keeps its value. With EN low clk_gated is held
* high, whatever CLK does, so the comparators sit in reset and the switches hold. A latch
* left evaluating with both inputs at VDD would rest on its balance point.
xenn en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp en_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten1 clk_gated_n CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgaten2 clk_gated_n en_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgatep1 gate_stack en_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgatep2 clk_gated_n CLK gate_stack VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ CLK nearest the output
xclkn clk_gated clk_gated_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=0.56 ps=9.16   $ fan-out of about 3 into the gates that CLK drove from 50 Ohm before
xclkp clk_gated clk_gated_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=2.32 pd=0.56 ps=17.16

* COMPARATOR CLOCK
xcmpn CLKCMP clk_gated VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.84 as=1.29 pd=1.12 ps=7.72
xcmpp CLKCMP clk_gated VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.68 as=2.58 pd=1.12 ps=13.72

* CLOSE DELAY
* The switches close four long-channel inverter delays after the falling clock edge, so the
* comparators have decided before their inputs move. A gate delay follows the MOS corner as
* the comparators do, where an RC delay would add the resistor and capacitor corners.
xdelay1n delay1 clk_gated VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1p delay1 clk_gated VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.45 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdelay2n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.45 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdelay3n delay3 delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay3p delay3 delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.45 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdelay4n late delay3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ l sets close_margin_ps, 0.56 ns at ff, -40 C, 1.89 V
xdelay4p late delay3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.45 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TRACK PHASE
xnorn1 track clk_gated VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorn2 track late VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnorp1 stack late VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnorp2 track clk_gated stack VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* PHI DRIVER
xan track_b track VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap track_b track VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphin PHI track_b VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=1.12 ps=9.72
xphip PHI track_b VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=1.12 ps=17.72

* PHIB DRIVER
* The always-on transmission gate stands in for the extra inverter of the PHI path, which
* keeps the PHIB rise within 25 ps of the PHI fall at every corner.
xtgn track_d VDD track VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtgp track_d VSS track VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xphibn PHIB track_d VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.12 as=1.72 pd=1.12 ps=9.72
xphibp PHIB track_d VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.24 as=3.44 pd=1.12 ps=17.72
.ends
