.subckt folder_bank VDD VSS NBIAS P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N P8P P8N P9P P9N P10P
+ P10N P11P P11N P12P P12N P13P P13N P14P P14N P15P P15N P16P P16N S0P S0N S1P S1N S2P S2N S3P S3N
+ S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N
+ S15P S15N

* FOLDER 0
xpair0_0p S0N P0P tail0_0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16 $ Vov near 0.17 V, so a pair at 16 LSB leaks well under 1 %
xpair0_0n S0P P0N tail0_0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail0_0 tail0_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4 $ 5x the NFOLD unit
xpair0_1p S0P P4P tail0_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair0_1n S0N P4N tail0_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail0_1 tail0_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair0_2p S0N P8P tail0_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair0_2n S0P P8N tail0_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail0_2 tail0_2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair0_3p S0P P12P tail0_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair0_3n S0N P12N tail0_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail0_3 tail0_3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair0_4p S0N P16P tail0_4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair0_4n S0P P16N tail0_4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail0_4 tail0_4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xload0p VDD S0P VSS sky130_fd_pr__res_high_po_2p85 l=22.93 $ a kit width, 2.74 kOhm at tt, CM near VDD - 0.7 V
xload0n VDD S0N VSS sky130_fd_pr__res_high_po_2p85 l=22.93

* FOLDER 1
xpair1_0p S4N P1P tail1_0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair1_0n S4P P1N tail1_0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail1_0 tail1_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair1_1p S4P P5P tail1_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair1_1n S4N P5N tail1_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail1_1 tail1_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair1_2p S4N P9P tail1_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair1_2n S4P P9N tail1_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail1_2 tail1_2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair1_3p S4P P13P tail1_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair1_3n S4N P13N tail1_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail1_3 tail1_3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
* The balance pair is held hard over and leaks nothing, while a driven pair 16 LSB
* from its crossing still leaks a little. Keep the pair Vov low to hold that difference down.
* balance pair, held fully into S4P
xpair1_4p S4N VSS tail1_4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair1_4n S4P VDD tail1_4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail1_4 tail1_4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xload1p VDD S4P VSS sky130_fd_pr__res_high_po_2p85 l=22.93
xload1n VDD S4N VSS sky130_fd_pr__res_high_po_2p85 l=22.93

* FOLDER 2
xpair2_0p S8N P2P tail2_0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair2_0n S8P P2N tail2_0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail2_0 tail2_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair2_1p S8P P6P tail2_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair2_1n S8N P6N tail2_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail2_1 tail2_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair2_2p S8N P10P tail2_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair2_2n S8P P10N tail2_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail2_2 tail2_2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair2_3p S8P P14P tail2_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair2_3n S8N P14N tail2_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail2_3 tail2_3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
* balance pair, held fully into S8P
xpair2_4p S8N VSS tail2_4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair2_4n S8P VDD tail2_4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail2_4 tail2_4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xload2p VDD S8P VSS sky130_fd_pr__res_high_po_2p85 l=22.93
xload2n VDD S8N VSS sky130_fd_pr__res_high_po_2p85 l=22.93

* FOLDER 3
xpair3_0p S12N P3P tail3_0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair3_0n S12P P3N tail3_0 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail3_0 tail3_0 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair3_1p S12P P7P tail3_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair3_1n S12N P7N tail3_1 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail3_1 tail3_1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair3_2p S12N P11P tail3_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair3_2n S12P P11N tail3_2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail3_2 tail3_2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xpair3_3p S12P P15P tail3_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair3_3n S12N P15N tail3_3 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail3_3 tail3_3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
* balance pair, held fully into S12P
xpair3_4p S12N VSS tail3_4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xpair3_4n S12P VDD tail3_4 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
xtail3_4 tail3_4 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=1.5 nf=10 ad=4.2 as=5.1 pd=32.8 ps=39.4
xload3p VDD S12P VSS sky130_fd_pr__res_high_po_2p85 l=22.93
xload3n VDD S12N VSS sky130_fd_pr__res_high_po_2p85 l=22.93

* INTERPOLATION RING
xring0p S0P S1P VSS sky130_fd_pr__res_high_po_1p41 l=3.4 $ outer segments 1.06 kOhm, inner 0.90 kOhm, the kit's 1p41 model as Magic extracts it
xring1p S1P S2P VSS sky130_fd_pr__res_high_po_1p41 l=2.6 $ the 1.2 ratio offsets the fold compression at the quarter taps
xring2p S2P S3P VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring3p S3P S4P VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring4p S4P S5P VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring5p S5P S6P VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring6p S6P S7P VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring7p S7P S8P VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring8p S8P S9P VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring9p S9P S10P VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring10p S10P S11P VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring11p S11P S12P VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring12p S12P S13P VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring13p S13P S14P VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring14p S14P S15P VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring15p S15P S0N VSS sky130_fd_pr__res_high_po_1p41 l=3.4 $ crosses over to close the ring on the inverted F0
xring0n S0N S1N VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring1n S1N S2N VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring2n S2N S3N VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring3n S3N S4N VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring4n S4N S5N VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring5n S5N S6N VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring6n S6N S7N VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring7n S7N S8N VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring8n S8N S9N VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring9n S9N S10N VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring10n S10N S11N VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring11n S11N S12N VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring12n S12N S13N VSS sky130_fd_pr__res_high_po_1p41 l=3.4
xring13n S13N S14N VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring14n S14N S15N VSS sky130_fd_pr__res_high_po_1p41 l=2.6
xring15n S15N S0P VSS sky130_fd_pr__res_high_po_1p41 l=3.4 $ crosses over to close the ring on the inverted F0

.ends folder_bank
