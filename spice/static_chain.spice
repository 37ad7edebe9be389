.subckt static_chain VDD VSS VINP VINN VREFT VREFB IBIAS EN BOOST TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 P0P P0N P1P
+ P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N P8P P8N P9P P9N P10P P10N P11P P11N P12P P12N
+ P13P P13N P14P P14N P15P P15N P16P P16N S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N
+ S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
* HOLD NODE WIRING
cw_holdp VINP VSS 40f   $ 400 um along the 21 preamp inputs
cw_holdn VINN VSS 40f

* BIAS AND LADDER
xbias VDD VSS IBIAS EN BOOST npre nfold ntrim ptrim bias
xladder VDD VSS VREFT VREFB ntrim ptrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 tap0 tap1 tap2 tap3 tap4 tap5
+ tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 ladder

* PREAMPS
xpreamps VDD VSS VINP VINN tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 npre P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N P8P P8N P9P
+ P9N P10P P10N P11P P11N P12P P12N P13P P13N P14P P14N P15P P15N P16P P16N preamp_array

* FOLDERS AND RING
xfolders VDD VSS nfold P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N P8P P8N P9P
+ P9N P10P P10N P11P P11N P12P P12N P13P P13N P14P P14N P15P P15N P16P P16N S0P S0N S1P S1N S2P S2N
+ S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N
+ S14P S14N S15P S15N folder_bank
.ends static_chain
