.subckt bias VDD VSS IBIAS EN BOOST NPRE NFOLD NTRIM PTRIM
* ENABLE AND BOOST DRIVE
xen_inv_p en_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_inv_n en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* At the fall of BOOST the copies' gates are let go first (boost_gate), then the taps
* (boost_drain), then the gates are pulled off (release_n, release_p). Each copy then leaves
* with its current and charge, and the bias lines see no step.
xboost_inv_p boost_n BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xboost_inv_n boost_n BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_gate_inv_p boost_gate boost_n VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_gate_inv_n boost_gate boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_gate_n_inv_p boost_gate_n boost_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_gate_n_inv_n boost_gate_n boost_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdelay1_inv_p delay1 boost_gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay1_inv_n delay1 boost_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdelay2_inv_p delay2 delay1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdelay2_inv_n delay2 delay1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xboost_drain_inv_p boost_drain delay2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_drain_inv_n boost_drain delay2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboost_drain_n_inv_p boost_drain_n boost_drain VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xboost_drain_n_inv_n boost_drain_n boost_drain VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrelease_delay_inv_p release_delay boost_drain_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrelease_delay_inv_n release_delay boost_drain_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_nor_p1 release_stack boost_gate VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrelease_nor_p2 release_n release_delay release_stack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrelease_nor_n1 release_n boost_gate VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_nor_n2 release_n release_delay VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrelease_inv_p release_p release_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrelease_inv_n release_p release_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The IBIAS copy's gate stays on IBIAS while EN is low and while BOOST is high, so it is
* charged before BOOST rises. Connecting it empty would take 2 pF from IBIAS and stall the chain.
xhold_nand_p1 hold_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_nand_p2 hold_n boost_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_nand_n1 hold_n EN hold_stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_nand_n2 hold_stack boost_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_inv_p hold_p hold_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold_inv_n hold_p hold_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_nor_p1 hold_pstack en_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhold_nor_p2 hold release_p hold_pstack VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhold_nor_n1 hold en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_nor_n2 hold release_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT DIODE
xin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16
xptrim_feed ptrim_feed IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16
xptrim_feed_switch PTRIM EN ptrim_feed VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the switches move the DAC current by 0.15 % (ladder bench, tt)

* PMOS MASTER
* Mirrors that share a gate line use equal fingers (PMOS 1.26 um, DAC sinks 1 um), because ratios set by finger width drift across the model bins.
xptrim PTRIM PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=2 nf=32 ad=5.6448 as=6.0228 pd=49.28 ps=52.4   $ 20 uA, 6.4 DAC units
xfold_feed NFOLD PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=2 nf=32 ad=5.6448 as=6.0228 pd=49.28 ps=52.4
xntrim_feed NTRIM PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=2 nf=32 ad=5.6448 as=6.0228 pd=49.28 ps=52.4
xcell_feed cell_gate PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=20.16 l=2 nf=16 ad=2.8224 as=3.2004 pd=24.64 ps=27.76   $ 10 uA

* FOLDER TAIL REFERENCE
* The drawn folder tails extract as separate 3 um devices, and the kit's model gives a
* finger of an nf device up to 10 % more or less current, so the reference is two separate
* devices as well.
xfold_a NFOLD NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xfold_b NFOLD NFOLD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TRIM DAC REFERENCE
xntrim NTRIM NTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=32 ad=4.48 as=4.78 pd=40.96 ps=43.56   $ 20 uA, 6.4 DAC units

* DVGS/R CELL
xcell_a cell_gate cell_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.25 l=0.5 nf=1 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xcell_b cell_drain cell_gate cell_source VSS sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=16 ad=11.76 as=13.335 pd=88.48 ps=99.58   $ K = 16
xcell_r cell_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34.5   $ matches the preamp loads

* PREAMP TAIL REFERENCE
xcell_load cell_drain cell_drain VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
xnpre_feed NPRE cell_drain VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.24 as=3.44 pd=17.12 ps=25.72
xnpre NPRE NPRE VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=4 ad=8.4 as=12.9 pd=61.12 ps=91.72   $ one fifth of a preamp tail

* POWER-DOWN PULLS
* With EN low every line sits at its off rail. The PTRIM feed is opened in series, or the
* pull-up would draw 20 uA from VDD through it.
xptrim_off PTRIM EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ off while EN is low
xcell_drain_off cell_drain EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnfold_off NFOLD en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xntrim_off NTRIM en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell_gate_off cell_gate en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnpre_off NPRE en_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP BOOST
* Each slow line gets a branch of K copies of its feed and its diode in series, tapped onto the
* line while BOOST is high. The branch carries K times the line current at the line's own
* voltage, so the tap carries only the charging current and nothing once the line has landed,
* and opening it leaves no step. Transmission gates because the lines sit at 0.4 to 0.9 V.
* PTRIM BOOST
xptrim_boost_gate_switch_n PTRIM boost_gate ptrim_boost_gate VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xptrim_boost_gate_switch_p PTRIM boost_gate_n ptrim_boost_gate VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xptrim_boost_gate_off ptrim_boost_gate release_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim_boost ptrim_tap ptrim_boost_gate VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=2 nf=32 m=40 ad=5.6448 as=6.0228 pd=49.28 ps=52.4   $ K = 40, 0.8 mA; PTRIM lands 31 ns after EN at tt
xptrim_feed_boost_gate_switch_n IBIAS hold_n ptrim_feed_boost_gate VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xptrim_feed_boost_gate_switch_p IBIAS hold_p ptrim_feed_boost_gate VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xptrim_feed_boost_gate_off ptrim_feed_boost_gate hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptrim_feed_boost ptrim_tap ptrim_feed_boost_gate VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=2 m=40 ad=0.84 as=1.74 pd=6.56 ps=13.16   $ from IBIAS at the same ratio
xptrim_tap_switch_n PTRIM boost_drain ptrim_tap VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xptrim_tap_switch_p PTRIM boost_drain_n ptrim_tap VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xptrim_tap_off ptrim_tap release_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NFOLD BOOST
xfold_feed_boost_gate_switch_n PTRIM boost_gate fold_feed_boost_gate VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_feed_boost_gate_switch_p PTRIM boost_gate_n fold_feed_boost_gate VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_feed_boost_gate_off fold_feed_boost_gate release_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfold_feed_boost nfold_tap fold_feed_boost_gate VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=2 nf=32 m=8 ad=5.6448 as=6.0228 pd=49.28 ps=52.4   $ K = 8; NFOLD, 5 pF, lands 32 to 48 ns after EN
xfold_boost_gate_switch_n NFOLD boost_gate fold_boost_gate VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfold_boost_gate_switch_p NFOLD boost_gate_n fold_boost_gate VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfold_boost_gate_off fold_boost_gate release_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfold_boost nfold_tap fold_boost_gate VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1.5 m=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnfold_tap_switch_n NFOLD boost_drain nfold_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfold_tap_switch_p NFOLD boost_drain_n nfold_tap VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfold_tap_off nfold_tap release_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NTRIM BOOST
xntrim_feed_boost_gate_switch_n PTRIM boost_gate ntrim_feed_boost_gate VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim_feed_boost_gate_switch_p PTRIM boost_gate_n ntrim_feed_boost_gate VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim_feed_boost_gate_off ntrim_feed_boost_gate release_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntrim_feed_boost ntrim_tap ntrim_feed_boost_gate VDD VDD sky130_fd_pr__pfet_01v8 w=40.32 l=2 nf=32 m=4 ad=5.6448 as=6.0228 pd=49.28 ps=52.4   $ K = 4; the DAC sinks, 2.5 pF
xntrim_boost_gate_switch_n NTRIM boost_gate ntrim_boost_gate VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim_boost_gate_switch_p NTRIM boost_gate_n ntrim_boost_gate VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim_boost_gate_off ntrim_boost_gate release_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntrim_boost ntrim_tap ntrim_boost_gate VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=2 nf=32 m=4 ad=4.48 as=4.78 pd=40.96 ps=43.56
xntrim_tap_switch_n NTRIM boost_drain ntrim_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim_tap_switch_p NTRIM boost_drain_n ntrim_tap VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xntrim_tap_off ntrim_tap release_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CELL GATE BOOST
xcell_feed_boost_gate_switch_n PTRIM boost_gate cell_feed_boost_gate VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcell_feed_boost_gate_switch_p PTRIM boost_gate_n cell_feed_boost_gate VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcell_feed_boost_gate_off cell_feed_boost_gate release_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell_feed_boost cell_gate_tap cell_feed_boost_gate VDD VDD sky130_fd_pr__pfet_01v8 w=20.16 l=2 nf=16 m=40 ad=2.8224 as=3.2004 pd=24.64 ps=27.76   $ K = 40; cell_gate carries the 60 copies of cell_b
xcell_a_boost_gate_switch_n cell_gate boost_gate cell_a_boost_gate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell_a_boost_gate_switch_p cell_gate boost_gate_n cell_a_boost_gate VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell_a_boost_gate_off cell_a_boost_gate release_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcell_a_boost cell_gate_tap cell_a_boost_gate VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5.25 l=0.5 nf=1 m=40 ad=1.5225 as=1.5225 pd=11.08 ps=11.08
xcell_gate_tap_switch_n cell_gate boost_drain cell_gate_tap VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcell_gate_tap_switch_p cell_gate boost_drain_n cell_gate_tap VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcell_gate_tap_off cell_gate_tap release_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CELL DRAIN BOOST
xcell_load_boost_gate_switch_n cell_drain boost_gate cell_load_boost_gate VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcell_load_boost_gate_switch_p cell_drain boost_gate_n cell_load_boost_gate VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcell_load_boost_gate_off cell_load_boost_gate release_p VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcell_load_boost cell_drain_tap cell_load_boost_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 m=60 ad=2.24 as=3.44 pd=17.12 ps=25.72   $ K = 60; cell_drain swings 1.2 to 1.3 V
xcell_b_boost_gate_switch_n cell_gate boost_gate cell_b_boost_gate VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcell_b_boost_gate_switch_p cell_gate boost_gate_n cell_b_boost_gate VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcell_b_boost_gate_off cell_b_boost_gate release_n VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcell_b_boost cell_drain_tap cell_b_boost_gate cell_b_boost_source VSS sky130_fd_pr__nfet_01v8_lvt w=84 l=0.5 nf=16 m=60 ad=11.76 as=13.335 pd=88.48 ps=99.58   $ with its resistor, the same dVGS/R current
xcell_r_boost cell_b_boost_source VSS VSS sky130_fd_pr__res_high_po w=1.41 l=34.5 m=60
xcell_drain_tap_switch_n cell_drain boost_drain cell_drain_tap VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcell_drain_tap_switch_p cell_drain boost_drain_n cell_drain_tap VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcell_drain_tap_off cell_drain_tap release_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NPRE BOOST
xnpre_feed_boost_gate_switch_n cell_drain boost_gate npre_feed_boost_gate VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnpre_feed_boost_gate_switch_p cell_drain boost_gate_n npre_feed_boost_gate VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnpre_feed_boost_gate_off npre_feed_boost_gate release_p VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnpre_feed_boost npre_tap npre_feed_boost_gate VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 m=80 ad=2.24 as=3.44 pd=17.12 ps=25.72   $ K = 80; 1 mA into the 45 pF of preamp tails
xnpre_boost_gate_switch_n NPRE boost_gate npre_boost_gate VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnpre_boost_gate_switch_p NPRE boost_gate_n npre_boost_gate VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnpre_boost_gate_off npre_boost_gate release_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnpre_boost npre_tap npre_boost_gate VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=4 m=80 ad=8.4 as=12.9 pd=61.12 ps=91.72   $ NPRE lands 74 ns after EN at tt, 91 ns at ss_cold
xnpre_tap_switch_n NPRE boost_drain npre_tap VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnpre_tap_switch_p NPRE boost_drain_n npre_tap VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xnpre_tap_off npre_tap release_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHARGE INJECTION DUMMIES
* Half-size devices on the complementary phase take back the charge of each line's switches.
xptrim_gate_dummy_n PTRIM boost_gate_n PTRIM VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xptrim_gate_dummy_p PTRIM boost_gate PTRIM VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xibias_hold_dummy_n IBIAS hold_p IBIAS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xibias_hold_dummy_p IBIAS hold_n IBIAS VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim_tap_dummy_n PTRIM boost_drain_n PTRIM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xptrim_tap_dummy_p PTRIM boost_drain PTRIM VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfold_gate_dummy_n NFOLD boost_gate_n NFOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfold_gate_dummy_p NFOLD boost_gate NFOLD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfold_tap_dummy_n NFOLD boost_drain_n NFOLD VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnfold_tap_dummy_p NFOLD boost_drain NFOLD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntrim_gate_dummy_n NTRIM boost_gate_n NTRIM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntrim_gate_dummy_p NTRIM boost_gate NTRIM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntrim_tap_dummy_n NTRIM boost_drain_n NTRIM VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xntrim_tap_dummy_p NTRIM boost_drain NTRIM VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell_gate_gate_dummy_n cell_gate boost_gate_n cell_gate VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcell_gate_gate_dummy_p cell_gate boost_gate cell_gate VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcell_gate_tap_dummy_n cell_gate boost_drain_n cell_gate VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell_gate_tap_dummy_p cell_gate boost_drain cell_gate VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcell_drain_gate_dummy_n cell_drain boost_gate_n cell_drain VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcell_drain_gate_dummy_p cell_drain boost_gate cell_drain VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcell_drain_tap_dummy_n cell_drain boost_drain_n cell_drain VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcell_drain_tap_dummy_p cell_drain boost_drain cell_drain VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpre_gate_dummy_n NPRE boost_gate_n NPRE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnpre_gate_dummy_p NPRE boost_gate NPRE VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnpre_tap_dummy_n NPRE boost_drain_n NPRE VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xnpre_tap_dummy_p NPRE boost_drain NPRE VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* WIRING
cw_npre NPRE VSS 55f   $ 550 um along the preamp row
cw_nfold NFOLD VSS 30f   $ 300 um to the folder bank
.ends bias

