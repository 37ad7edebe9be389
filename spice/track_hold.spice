.subckt track_hold VDD VSS INP INN PHI PHIB OUTP OUTN
* POSITIVE SIDE
* Dummies are 0.55 of the switch width, not half. In simulation the hold side takes about
* 55 % of the channel charge, and half-size dummies left +0.45 to +0.53 % of hold gain.
xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.6 as=8.6 pd=1.12 ps=41.72
xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.4 as=11.4 pd=1.68 ps=42.28   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 nf=2 ad=3.08 as=6.38 pd=0.56 ps=45.16
xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=33 l=0.35 nf=3 ad=6.27 as=6.27 pd=23.14 ps=23.14
xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4   $ 0.75 pF, the preamp gates add about 2 pF more

* NEGATIVE SIDE
xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.35 nf=4 ad=5.6 as=8.6 pd=1.12 ps=41.72
xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.4 as=11.4 pd=1.68 ps=42.28
xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=22 l=0.35 nf=2 ad=3.08 as=6.38 pd=0.56 ps=45.16
xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=33 l=0.35 nf=3 ad=6.27 as=6.27 pd=23.14 ps=23.14
xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
.ends
