.subckt static_chain VDD VSS VINP VINN VREFT VREFB IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 P0P P0N P1P
+ P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N P8P P8N P9P P9N P10P P10N P11P P11N P12P P12N
+ P13P P13N P14P P14N P15P P15N P16P P16N S0P S0N S1P S1N S2P S2N S3P S3N S4P S4N S5P S5N S6P S6N
+ S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N S14P S14N S15P S15N
* HOLD NODE WIRING
cw_holdp VINP VSS 40f   $ 400 um along the 21 preamp inputs
cw_holdn VINN VSS 40f

* BIAS AND LADDER
xbias VDD VSS IBIAS npre nfold ntrim ptrim bias
xladder VDD VSS VREFT VREFB ntrim ptrim TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 tap0 tap1 tap2 tap3 tap4 tap5
+ tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 ladder

* PREAMPS
* The dummies see the end taps, so they cross at x = 0 and x = 64 like their neighbours.
xdummy_low1 VDD VSS VINP VINN tap0 tap16 npre dummy_low1_p dummy_low1_n preamp
xdummy_low0 VDD VSS VINP VINN tap0 tap16 npre dummy_low0_p dummy_low0_n preamp
xpre0 VDD VSS VINP VINN tap0 tap16 npre P0P P0N preamp
xpre1 VDD VSS VINP VINN tap1 tap15 npre P1P P1N preamp
xpre2 VDD VSS VINP VINN tap2 tap14 npre P2P P2N preamp
xpre3 VDD VSS VINP VINN tap3 tap13 npre P3P P3N preamp
xpre4 VDD VSS VINP VINN tap4 tap12 npre P4P P4N preamp
xpre5 VDD VSS VINP VINN tap5 tap11 npre P5P P5N preamp
xpre6 VDD VSS VINP VINN tap6 tap10 npre P6P P6N preamp
xpre7 VDD VSS VINP VINN tap7 tap9 npre P7P P7N preamp
xpre8 VDD VSS VINP VINN tap8 tap8 npre P8P P8N preamp
xpre9 VDD VSS VINP VINN tap9 tap7 npre P9P P9N preamp
xpre10 VDD VSS VINP VINN tap10 tap6 npre P10P P10N preamp
xpre11 VDD VSS VINP VINN tap11 tap5 npre P11P P11N preamp
xpre12 VDD VSS VINP VINN tap12 tap4 npre P12P P12N preamp
xpre13 VDD VSS VINP VINN tap13 tap3 npre P13P P13N preamp
xpre14 VDD VSS VINP VINN tap14 tap2 npre P14P P14N preamp
xpre15 VDD VSS VINP VINN tap15 tap1 npre P15P P15N preamp
xpre16 VDD VSS VINP VINN tap16 tap0 npre P16P P16N preamp
xdummy_high0 VDD VSS VINP VINN tap16 tap0 npre dummy_high0_p dummy_high0_n preamp
xdummy_high1 VDD VSS VINP VINN tap16 tap0 npre dummy_high1_p dummy_high1_n preamp

* FOLDERS AND RING
xfolders VDD VSS nfold P0P P0N P1P P1N P2P P2N P3P P3N P4P P4N P5P P5N P6P P6N P7P P7N P8P P8N P9P
+ P9N P10P P10N P11P P11N P12P P12N P13P P13N P14P P14N P15P P15N P16P P16N S0P S0N S1P S1N S2P S2N
+ S3P S3N S4P S4N S5P S5N S6P S6N S7P S7N S8P S8N S9P S9N S10P S10N S11P S11N S12P S12N S13P S13N
+ S14P S14N S15P S15N folder_bank
.ends static_chain
