* Converter harness shared by the conversion, scan and power-down benches. The including deck
* sets .param period and clock_start and drives the nodes vinp_src, vinn_src, en_src, test_mode and strobe.

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vreft reft_src 0 1.15
rreft reft_src vreft 10
vrefb refb_src 0 0.65
rrefb refb_src vrefb 10

* IBIAS comes from a supply of its own, so i(vdd) is the converter's current alone.
vibias ibias_supply 0 {vdd}
ibias ibias_supply ibias 20u
rbias_out ibias_supply ibias 10meg        $ source output resistance

* TRIM AT MID CODE 16
vtrim_high trim_high 0 {vdd}
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 trim_high 1k

* CLOCK AND INPUT
vclk clk_src 0 pulse(0 {vdd} {clock_start} 100p 100p {period/2-100p} {period})
rclk clk_src clk 50
rinp vinp_src vinp 50
rinn vinn_src vinn 50
ren en_src en 50

* CONVERTER
xadc vdd 0 vinp vinn vreft vrefb ibias clk en boost trim0 trim1 trim2 trim3 trim4
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fold_adc

* BACK END
* The register inputs and wiring to the back end load each comparator output.
cw_fine0 fine0 0 10f
cw_fine1 fine1 0 10f
cw_fine2 fine2 0 10f
cw_fine3 fine3 0 10f
cw_fine4 fine4 0 10f
cw_fine5 fine5 0 10f
cw_fine6 fine6 0 10f
cw_fine7 fine7 0 10f
cw_fine8 fine8 0 10f
cw_fine9 fine9 0 10f
cw_fine10 fine10 0 10f
cw_fine11 fine11 0 10f
cw_fine12 fine12 0 10f
cw_fine13 fine13 0 10f
cw_fine14 fine14 0 10f
cw_fine15 fine15 0 10f
cw_coarse0 coarse0 0 10f
cw_coarse1 coarse1 0 10f
cw_coarse2 coarse2 0 10f
cw_coarse3 coarse3 0 10f
cw_coarse4 coarse4 0 10f
cw_coarse5 coarse5 0 10f

* Reset is released between the first and second rising edges of CLK.
vreset reset 0 pwl(0 0 {period} 0 {period+100p} {vdd})
abridge_in [clk reset en test_mode strobe coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [d_clk d_reset d_en d_test d_strobe d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aback_end [d_clk d_reset d_en d_test d_strobe d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0
+ d_fine15 d_fine14 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0]
+ [d_boost d_valid d_scan d_under d_over d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ back_end
.model back_end d_cosim simulation="ivlng" sim_args=["BACKEND_VVP"]
abridge_out [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_over d_under d_scan d_valid d_boost]
+ [code5 code4 code3 code2 code1 code0 over under scan_out valid boost_logic]
+ logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* BOOST LINE
* The back end's output cell and the wire to the bias block.
rboost boost_logic boost 1k
cw_boost boost 0 20f
