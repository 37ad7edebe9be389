.subckt preamp VDD VSS INP INN REFP REFN NBIAS OUTP OUTN
* PAIR A
xinp OUTN INP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3   $ W/L 126, in moderate inversion; 15 um2 keeps the load on the hold capacitors small
xrefp OUTP REFP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3

* PAIR B
xinn OUTP INN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xrefn OUTN REFN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3

* TAILS
xtail_a tail_a NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=42 as=46.5 pd=305.6 ps=336.2   $ weak inversion, VDSAT near 60 mV at 0.65 V input
xtail_b tail_b NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=42 as=46.5 pd=305.6 ps=336.2

* NEUTRALISATION
* The input devices' gate-drain capacitance carries the outputs' slow approach to saturation
* into the hold nodes after a full-scale step. A capacitor of about that size from each
* input to the opposite output cancels it for the differential output.
xneut_p OUTP INP sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ about 9 fF
xneut_n OUTN INN sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* LOADS
xload_p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=31   $ same width as the bias cell resistor; 3 % longer to make up part of the gain the averaging takes
xload_n VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=31
cw_outp OUTP VSS 15f   $ 150 um to the folder bank
cw_outn OUTN VSS 15f
.ends preamp
