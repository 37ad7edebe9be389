.subckt preamp_dummy VDD VSS INP INN REFP REFN STEPP STEPN NBIAS OUTP OUTN
* INPUT PAIRS
* The same pairs as a preamp on the end taps.
xinp OUTN INP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xrefp OUTP REFP tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xinn OUTP INN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xrefn OUTN REFN tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xtail_a tail_a NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=42 as=46.5 pd=305.6 ps=336.2
xtail_b tail_b NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=42 as=46.5 pd=305.6 ps=336.2

* NEUTRALISATION
xneut_p OUTP INP sky130_fd_pr__cap_mim_m3_1 w=2 l=2   $ about 9 fF
xneut_n OUTN INN sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* STEP PAIRS
* Identical pairs between the end taps and the taps one or three steps in give exactly the
* output a preamp has 4 or 12 LSB past its crossing, so the dummy crosses at -4 or -12 (68 or 76)
* at every temperature. They sit on the ladder only and add no load to the hold capacitors.
xstep_inp OUTN STEPP step_a VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xstep_refp OUTP REFP step_a VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xstep_inn OUTP STEPN step_b VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xstep_refn OUTN REFN step_b VSS sky130_fd_pr__nfet_01v8_lvt w=44 l=0.35 nf=6 ad=6.16 as=8.36 pd=45.2 ps=60.3
xstep_a step_a NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=42 as=46.5 pd=305.6 ps=336.2
xstep_b step_b NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=42 as=46.5 pd=305.6 ps=336.2

* COMMON-MODE SOURCES
* The step pairs' tail current is put back into the outputs from a replica tail, so the loads
* carry one preamp's current and the outputs sit at the preamps' common mode with full gain.
xreplica source_gate NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=20 ad=42 as=46.5 pd=305.6 ps=336.2
xsource_diode source_gate source_gate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.6 as=7.1 pd=42.2 ps=52.9   $ VDSAT about 0.2 V
xsource_p OUTP source_gate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.6 as=7.1 pd=42.2 ps=52.9
xsource_n OUTN source_gate VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.6 as=7.1 pd=42.2 ps=52.9

* LOADS
xload_p VDD OUTP VSS sky130_fd_pr__res_high_po w=1.41 l=31
xload_n VDD OUTN VSS sky130_fd_pr__res_high_po w=1.41 l=31
cw_outp OUTP VSS 15f
cw_outn OUTN VSS 15f
.ends preamp_dummy

.subckt preamp_array VDD VSS INP INN TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11
+ TAP12 TAP13 TAP14 TAP15 TAP16 NBIAS P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P
+ P7N P8P P8N P9P P9N P10P P10N P11P P11N P12P P12N P13P P13N P14P P14N P15P P15N P16P P16N
* LOW DUMMIES
* Each crosses where a preamp on a tap outside the ladder would: the end pair set sees x, and
* a pair set between the end tap and a tap further in adds the constant of 4 or 12 LSB.
xdummy_low1 VDD VSS INP INN TAP0 TAP16 TAP3 TAP13 NBIAS low1P low1N preamp_dummy   $ crosses at x = -12
xdummy_low0 VDD VSS INP INN TAP0 TAP16 TAP1 TAP15 NBIAS low0P low0N preamp_dummy   $ crosses at x = -4

* PREAMPS
xpre0 VDD VSS INP INN TAP0 TAP16 NBIAS P0P P0N preamp
xpre1 VDD VSS INP INN TAP1 TAP15 NBIAS P1P P1N preamp
xpre2 VDD VSS INP INN TAP2 TAP14 NBIAS P2P P2N preamp
xpre3 VDD VSS INP INN TAP3 TAP13 NBIAS P3P P3N preamp
xpre4 VDD VSS INP INN TAP4 TAP12 NBIAS P4P P4N preamp
xpre5 VDD VSS INP INN TAP5 TAP11 NBIAS P5P P5N preamp
xpre6 VDD VSS INP INN TAP6 TAP10 NBIAS P6P P6N preamp
xpre7 VDD VSS INP INN TAP7 TAP9 NBIAS P7P P7N preamp
xpre8 VDD VSS INP INN TAP8 TAP8 NBIAS P8P P8N preamp
xpre9 VDD VSS INP INN TAP9 TAP7 NBIAS P9P P9N preamp
xpre10 VDD VSS INP INN TAP10 TAP6 NBIAS P10P P10N preamp
xpre11 VDD VSS INP INN TAP11 TAP5 NBIAS P11P P11N preamp
xpre12 VDD VSS INP INN TAP12 TAP4 NBIAS P12P P12N preamp
xpre13 VDD VSS INP INN TAP13 TAP3 NBIAS P13P P13N preamp
xpre14 VDD VSS INP INN TAP14 TAP2 NBIAS P14P P14N preamp
xpre15 VDD VSS INP INN TAP15 TAP1 NBIAS P15P P15N preamp
xpre16 VDD VSS INP INN TAP16 TAP0 NBIAS P16P P16N preamp

* HIGH DUMMIES
xdummy_high0 VDD VSS INP INN TAP16 TAP0 TAP15 TAP1 NBIAS high0P high0N preamp_dummy   $ crosses at x = 68
xdummy_high1 VDD VSS INP INN TAP16 TAP0 TAP13 TAP3 NBIAS high1P high1N preamp_dummy   $ crosses at x = 76

* AVERAGING
* R_A = R_L between neighbouring outputs, drawn like the loads for matching. R_L/2 averages
* a little more but needs a longer load for the gain, which puts the upper input pairs of a
* saturated preamp in triode at ss, 85 C and 1.71 V.
xavg_p0p P0P P1P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p0n P0N P1N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p1p P1P P2P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p1n P1N P2N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p2p P2P P3P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p2n P2N P3N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p3p P3P P4P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p3n P3N P4N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p4p P4P P5P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p4n P4N P5N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p5p P5P P6P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p5n P5N P6N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p6p P6P P7P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p6n P6N P7N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p7p P7P P8P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p7n P7N P8N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p8p P8P P9P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p8n P8N P9N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p9p P9P P10P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p9n P9N P10N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p10p P10P P11P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p10n P10N P11N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p11p P11P P12P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p11n P11N P12N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p12p P12P P13P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p12n P12N P13N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p13p P13P P14P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p13n P13N P14N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p14p P14P P15P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p14n P14N P15N VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p15p P15P P16P VSS sky130_fd_pr__res_high_po w=1.41 l=31
xavg_p15n P15N P16N VSS sky130_fd_pr__res_high_po w=1.41 l=31

* END TERMINATION
* Sized over -40 to 85 C so that the end preamps see the array as if it went on: 0.61 R_L
* to the inner dummy, 1.6 R_L between the dummies and 10.5 R_L across the outer one. The outer
* dummy at -12 rather than -8 took the worst end transition in the sizing sweep (R_A = R_L/2)
* from 0.15 to 0.12 LSB.
xend_low1_low0p low1P low0P VSS sky130_fd_pr__res_high_po w=1.41 l=50.5
xend_low1_low0n low1N low0N VSS sky130_fd_pr__res_high_po w=1.41 l=50.5
xend_low0_p0p low0P P0P VSS sky130_fd_pr__res_high_po w=1.41 l=18.7
xend_low0_p0n low0N P0N VSS sky130_fd_pr__res_high_po w=1.41 l=18.7
xend_p16_high0p P16P high0P VSS sky130_fd_pr__res_high_po w=1.41 l=18.7
xend_p16_high0n P16N high0N VSS sky130_fd_pr__res_high_po w=1.41 l=18.7
xend_high0_high1p high0P high1P VSS sky130_fd_pr__res_high_po w=1.41 l=50.5
xend_high0_high1n high0N high1N VSS sky130_fd_pr__res_high_po w=1.41 l=50.5
xend_low1_shunt low1P low1N VSS sky130_fd_pr__res_high_po w=1.41 l=338
xend_high1_shunt high1P high1N VSS sky130_fd_pr__res_high_po w=1.41 l=338
.ends preamp_array
