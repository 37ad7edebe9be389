.subckt bias VDD VSS IBIAS EN BOOST NPRE NFOLD NTRIM PTRIM
* INPUT DIODE
xin IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16
xptrim_feed PTRIM IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1.5 nf=2 ad=0.84 as=1.74 pd=6.56 ps=13.16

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

* WIRING
cw_npre NPRE VSS 55f   $ 550 um along the preamp row
cw_nfold NFOLD VSS 30f   $ 300 um to the folder bank
.ends bias
