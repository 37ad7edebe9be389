* bank, extracted by Magic
.subckt bank VDD VSS NB A B OUT
X0 tail NB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 as=0.601667 pd=4.38667 ps=4.45667 w=3 l=1.5 m=3 mult=3
X2 OUT A tail VSS sky130_fd_pr__nfet_01v8 ad=1.74 as=0.87 pd=12.58 ps=6.29 w=6 l=1 m=2 mult=2
X3 VDD OUT VSS sky130_fd_pr__res_high_po_2p85 l=22.93
X6 OUT B tail VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=1
C0 OUT VSS 2.1e-15
C1 tail VSS 3.5e-15
.ends bank
