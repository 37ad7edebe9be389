* Harness of the static chain for the offset, bandwidth, preamp and trim benches.
* The including deck drives the preamp inputs vinp and vinn and the pins trim0 to trim4.
.include ../spice/preamp_array.spice
.include ../spice/static_chain.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vreft reft_src 0 1.15
rreft reft_src vreft 10
vrefb refb_src 0 0.65
rrefb refb_src vrefb 10
ibias vdd ibias 20u
rbias_out vdd ibias 10meg

* STATIC CHAIN
xchain vdd 0 vinp vinn vreft vrefb ibias vdd 0 trim0 trim1 trim2 trim3 trim4 p0p p0n p1p p1n p2p p2n p3p
+ p3n p4p p4n p5p p5n p6p p6n p7p p7n p8p p8n p9p p9n p10p p10n p11p p11n p12p p12n p13p p13n p14p
+ p14n p15p p15n p16p p16n s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n s6p s6n s7p s7n s8p s8n
+ s9p s9n s10p s10n s11p s11n s12p s12n s13p s13n s14p s14n s15p s15n static_chain
