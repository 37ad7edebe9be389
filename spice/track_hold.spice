.subckt track_hold VDD VSS INP INN PHI PHIB OUTP OUTN
* POSITIVE SIDE
* The hold node sees the preamp gates, whose capacitance changes several times over the
* input range, so a pedestal turns into gain error. The NMOS dummy is 0.612 of its switch
* and the PMOS dummy 0.541, which centres the hold gain error over the corners.
xsnp INP PHI OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 1.5 times the first cut, so a full-scale step settles
xspp INP PHIB OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4   $ lvt, a pfet_01v8 leaves a 2.5 kOhm gap at 1.05 V at 1.71 V, -40 C
xdnp OUTP PHIB OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=36.74 l=0.35 nf=4 ad=5.326 as=7.99 pd=37.46 ps=56.19
xdpp OUTP PHI OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=48.73 l=0.35 nf=6 ad=7.066 as=9.421 pd=49.89 ps=66.52
xchp OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4   $ 0.75 pF, the preamp gates add 0.3 to 1.5 pF more

* NEGATIVE SIDE
xsnn INN PHI OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xspn INN PHIB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=8 ad=13.05 as=16.312 pd=92.32 ps=115.4
xdnn OUTN PHIB OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=36.74 l=0.35 nf=4 ad=5.326 as=7.99 pd=37.46 ps=56.19
xdpn OUTN PHI OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=48.73 l=0.35 nf=6 ad=7.066 as=9.421 pd=49.89 ps=66.52
xchn OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
.ends
