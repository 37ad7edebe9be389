* Static chain of fold_adc shared by the offset, bandwidth, preamp and trim benches:
* bias, ladder, 21 preamps and the folder bank with the wire loads of the top level.
* The including deck drives the preamp inputs vinp and vinn and the pins trim0 to trim4.

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vreft reft_src 0 1.15
rreft reft_src vreft 10
vrefb refb_src 0 0.65
rrefb refb_src vrefb 10
ibias vdd ibias 20u
rbias_out vdd ibias 10meg

* BIAS AND LADDER
xbias vdd 0 ibias npre nfold ntrim ptrim bias
xladder vdd 0 vreft vrefb ntrim ptrim trim0 trim1 trim2 trim3 trim4
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ ladder

* PREAMPS
xdummy_low1 vdd 0 vinp vinn tap0 tap16 npre dummy_low1_p dummy_low1_n preamp
xdummy_low0 vdd 0 vinp vinn tap0 tap16 npre dummy_low0_p dummy_low0_n preamp
xpre0 vdd 0 vinp vinn tap0 tap16 npre p0p p0n preamp
xpre1 vdd 0 vinp vinn tap1 tap15 npre p1p p1n preamp
xpre2 vdd 0 vinp vinn tap2 tap14 npre p2p p2n preamp
xpre3 vdd 0 vinp vinn tap3 tap13 npre p3p p3n preamp
xpre4 vdd 0 vinp vinn tap4 tap12 npre p4p p4n preamp
xpre5 vdd 0 vinp vinn tap5 tap11 npre p5p p5n preamp
xpre6 vdd 0 vinp vinn tap6 tap10 npre p6p p6n preamp
xpre7 vdd 0 vinp vinn tap7 tap9 npre p7p p7n preamp
xpre8 vdd 0 vinp vinn tap8 tap8 npre p8p p8n preamp
xpre9 vdd 0 vinp vinn tap9 tap7 npre p9p p9n preamp
xpre10 vdd 0 vinp vinn tap10 tap6 npre p10p p10n preamp
xpre11 vdd 0 vinp vinn tap11 tap5 npre p11p p11n preamp
xpre12 vdd 0 vinp vinn tap12 tap4 npre p12p p12n preamp
xpre13 vdd 0 vinp vinn tap13 tap3 npre p13p p13n preamp
xpre14 vdd 0 vinp vinn tap14 tap2 npre p14p p14n preamp
xpre15 vdd 0 vinp vinn tap15 tap1 npre p15p p15n preamp
xpre16 vdd 0 vinp vinn tap16 tap0 npre p16p p16n preamp
xdummy_high0 vdd 0 vinp vinn tap16 tap0 npre dummy_high0_p dummy_high0_n preamp
xdummy_high1 vdd 0 vinp vinn tap16 tap0 npre dummy_high1_p dummy_high1_n preamp

* FOLDERS AND RING
xfolders vdd 0 nfold
+ p0p p0n p1p p1n p2p p2n p3p p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n
+ p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p p14n p15p p15n p16p p16n
+ s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n
+ s8p s8n s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n
+ folder_bank

* WIRE LOADS AS IN fold_adc
cw_holdp vinp 0 40f
cw_holdn vinn 0 40f
