* bank, extracted by Magic
.subckt bank VDD VSS NB A B OUT
X0 tail NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=1.5
X1 VSS NB tail VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.5 as=0.435 ps=3.29 w=3 l=1.5
X2 OUT A tail VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
X3 VDD OUT VSS sky130_fd_pr__res_high_po_2p85 l=22.93
X4 tail NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29
+ as=0.87 ps=6.58 w=3 l=1.5
X5 OUT A tail VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
X6 OUT B tail VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
C0 OUT VSS 2.1e-15
C1 tail VSS 3.5e-15
.ends bank
