.subckt ladder VDD VSS VREFT VREFB NTRIM PTRIM TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16
* STRING
xseg1 TAP1 TAP0 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23   $ 625 Ohm
xseg2 TAP2 TAP1 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg3 TAP3 TAP2 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg4 TAP4 TAP3 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg5 TAP5 TAP4 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg6 TAP6 TAP5 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg7 TAP7 TAP6 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg8 TAP8 TAP7 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg9 TAP9 TAP8 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg10 TAP10 TAP9 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg11 TAP11 TAP10 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg12 TAP12 TAP11 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg13 TAP13 TAP12 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg14 TAP14 TAP13 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg15 TAP15 TAP14 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23
xseg16 TAP16 TAP15 VSS sky130_fd_pr__res_high_po w=2.85 l=4.23

* END RESISTORS
* Each end is eight segments wide, so one DAC unit moves the span by exactly 1/16 LSB.
xend_top VREFT TAP16 VSS sky130_fd_pr__res_high_po w=22.8 l=4.23
xend_bottom TAP0 VREFB VSS sky130_fd_pr__res_high_po w=22.8 l=4.23

* TRIM DAC SOURCES
* Series switches rather than steering: the trim is static, and an off unit then draws nothing.
xsource0 top0 PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=6.3 l=2 nf=5 ad=1.071 as=1.071 pd=9.26 ps=9.26   $ unit of five 1.26 um fingers, L=2
xswitch_top0 TAP16 off0 top0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource1 top1 PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=12.6 l=2 nf=10 ad=1.764 as=2.142 pd=15.4 ps=18.52
xswitch_top1 TAP16 off1 top1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource2 top2 PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=25.2 l=2 nf=20 ad=3.528 as=3.906 pd=30.8 ps=33.92
xswitch_top2 TAP16 off2 top2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3 top3 PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=50.4 l=2 nf=40 ad=7.056 as=7.434 pd=61.6 ps=64.72
xswitch_top3 TAP16 off3 top3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource4 top4 PTRIM VDD VDD sky130_fd_pr__pfet_01v8 w=100.8 l=2 nf=80 ad=14.112 as=14.49 pd=123.2 ps=126.32
xswitch_top4 TAP16 off4 top4 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TRIM DAC SINKS
xswitch_bottom0 TAP0 TRIM0 bottom0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink0 bottom0 NTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 nf=5 ad=0.85 as=0.85 pd=7.7 ps=7.7   $ unit of five 1 um fingers, L=2
xswitch_bottom1 TAP0 TRIM1 bottom1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1 bottom1 NTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=10 ad=1.4 as=1.7 pd=12.8 ps=15.4
xswitch_bottom2 TAP0 TRIM2 bottom2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 bottom2 NTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.8 as=3.1 pd=25.6 ps=28.2
xswitch_bottom3 TAP0 TRIM3 bottom3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 bottom3 NTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=40 ad=5.6 as=5.9 pd=51.2 ps=53.8
xswitch_bottom4 TAP0 TRIM4 bottom4 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink4 bottom4 NTRIM VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2 nf=80 ad=11.2 as=11.5 pd=102.4 ps=105

* SWITCH DRIVE
xinvert_p0 off0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert_n0 off0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_p1 off1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert_n1 off1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_p2 off2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert_n2 off2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_p3 off3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert_n3 off3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvert_p4 off4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvert_n4 off4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TAP CAPACITORS
* The common source of each preamp pair follows the input, and the reference device's gate
* couples it into its tap, which sits up to 2.5 kOhm from the pins. A preamp on taps k and
* 16 - k disturbs two taps with nothing to cancel it (at TAP8 the two pairs cancel), so the
* reference follows the input at high frequency and takes gain off the pair. 1 pF from
* each inner tap to VSS holds the chain above 100 MHz at every transition at ss_hot
* (0.5 pF left 100.7 MHz at the latch input, 1.5 pF gains 1.5 % more). TAP0 and TAP16 sit
* 78 Ohm from the pins and need none.
xcap_tap1 TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4   $ 1.0 pF
xcap_tap2 TAP2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap3 TAP3 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap4 TAP4 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap5 TAP5 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap6 TAP6 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap7 TAP7 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap8 TAP8 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap9 TAP9 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap10 TAP10 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap11 TAP11 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap12 TAP12 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap13 TAP13 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap14 TAP14 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcap_tap15 TAP15 VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* WIRING
cw_tap0 TAP0 VSS 15f   $ 150 um to the preamp row
cw_tap1 TAP1 VSS 15f
cw_tap2 TAP2 VSS 15f
cw_tap3 TAP3 VSS 15f
cw_tap4 TAP4 VSS 15f
cw_tap5 TAP5 VSS 15f
cw_tap6 TAP6 VSS 15f
cw_tap7 TAP7 VSS 15f
cw_tap8 TAP8 VSS 15f
cw_tap9 TAP9 VSS 15f
cw_tap10 TAP10 VSS 15f
cw_tap11 TAP11 VSS 15f
cw_tap12 TAP12 VSS 15f
cw_tap13 TAP13 VSS 15f
cw_tap14 TAP14 VSS 15f
cw_tap15 TAP15 VSS 15f
cw_tap16 TAP16 VSS 15f
cw_ptrim PTRIM VSS 20f   $ 200 um from bias
cw_ntrim NTRIM VSS 20f
.ends ladder
