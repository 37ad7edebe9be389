.subckt comparator VDD VSS INP INN CLK EN OUTP OUTN
* PREAMP BIAS
* The tail is mirrored from a resistor reference inside the cell, so the preamp current does
* not follow the input common mode, which moves with the ring and the supply.
xrref rref_top bias VSS sky130_fd_pr__res_high_po_0p35 l=120   $ about 9 uA at tt
xbias bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
xpre_tail pre_tail bias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9   $ wide for 0.12 V of VDSAT, the ring sits at 0.91 V at ss_hot

* POWER DOWN
* With EN low the reference is cut at its top and bias is held at VSS, so the diode and the
* tail carry no current and the preamp outputs rest at VDD through their loads.
xen_n en_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_p en_n EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrref_on rref_top en_n VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=2.32 pd=0.56 ps=17.16   $ takes 0.3 % of the tail current at ss, -40 C, where w=1 took 2.9 %
xbias_off bias en_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PREAMP
xpre_inp amp_n INP pre_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=2 ad=0.84 as=1.74 pd=0.56 ps=13.16   $ 4.5 um2 sets the offset, and its gate capacitance loads the ring
xpre_inn amp_p INN pre_tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.75 nf=2 ad=0.84 as=1.74 pd=0.56 ps=13.16
xload_n VDD amp_n VSS sky130_fd_pr__res_high_po_0p69 l=55   $ 26 kOhm, gain 5.8 at tt
xload_p VDD amp_p VSS sky130_fd_pr__res_high_po_0p69 l=55

* STRONG-ARM TAIL
xtail tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=2.32 pd=0.56 ps=17.16

* STRONG-ARM INPUT PAIR
xinp drain_p amp_p tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=2.32 pd=0.56 ps=17.16
xinn drain_n amp_n tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.12 as=2.32 pd=0.56 ps=17.16

* LATCH
xlnp latch_p latch_n drain_p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=0.56 ps=9.16
xlnn latch_n latch_p drain_n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.56 as=1.16 pd=0.56 ps=9.16
xlpp latch_p latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn latch_n latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
xrop latch_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xron latch_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrip drain_p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrin drain_n CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BUFFERS
* The SR latch hangs on inverters, not on the latch nodes. A NAND input there loads the two
* nodes unequally with the held state and gave a hysteresis of more than 10 mV.
xban set latch_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbap set latch_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbbn reset latch_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbbp reset latch_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcan set_n set VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap set_n set VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcbn reset_n reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcbp reset_n reset VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* SR LATCH
xsnp1 OUTP set_n stack_p VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp2 stack_p OUTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp1 OUTP set_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspp2 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn1 OUTN reset_n stack_n VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnn2 stack_n OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspn1 OUTN reset_n VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn2 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
