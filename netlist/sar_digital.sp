* SAR logic through d_cosim

.subckt sar_digital clk rst_n comp_p comp_n sample
+ dac_down8 dac_down7 dac_down6 dac_down5 dac_down4 dac_down3 dac_down2 dac_down1 dac_down0
+ dac_up8 dac_up7 dac_up6 dac_up5 dac_up4 dac_up3 dac_up2 dac_up1 dac_up0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid vdd vss

* Read the inputs
* Keep the input bridges nearly instant, so that the logic delay is set in
* the d_cosim model alone.
ainputs [%vd(clk vss) %vd(rst_n vss) %vd(comp_p vss) %vd(comp_n vss)]
+ [clk_d rst_n_d comp_p_d comp_n_d] sar_input
.model sar_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the logic
* Delay every output by logic_delay after its clock edge. The benches set 1.0 ns, the
* slow-corner budget for clock buffer, clock tree, register and output path, so that
* the co-simulated logic is never faster than the routed one.
* $ROOT is replaced with the project root when signoff reads this file.
alogic [clk_d rst_n_d comp_p_d comp_n_d]
+ [sample_d
+ dac_down8_d dac_down7_d dac_down6_d dac_down5_d dac_down4_d dac_down3_d dac_down2_d dac_down1_d dac_down0_d
+ dac_up8_d dac_up7_d dac_up6_d dac_up5_d dac_up4_d dac_up3_d dac_up2_d dac_up1_d dac_up0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] sar_model
.model sar_model d_cosim simulation="$ROOT/build/rtl/sar_cosim.so" delay={logic_delay}

* Drive the outputs
aoutputs [sample_d
+ dac_down8_d dac_down7_d dac_down6_d dac_down5_d dac_down4_d dac_down3_d dac_down2_d dac_down1_d dac_down0_d
+ dac_up8_d dac_up7_d dac_up6_d dac_up5_d dac_up4_d dac_up3_d dac_up2_d dac_up1_d dac_up0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [%vd(sample vss)
+ %vd(dac_down8 vss) %vd(dac_down7 vss) %vd(dac_down6 vss) %vd(dac_down5 vss) %vd(dac_down4 vss)
+ %vd(dac_down3 vss) %vd(dac_down2 vss) %vd(dac_down1 vss) %vd(dac_down0 vss)
+ %vd(dac_up8 vss) %vd(dac_up7 vss) %vd(dac_up6 vss) %vd(dac_up5 vss) %vd(dac_up4 vss)
+ %vd(dac_up3 vss) %vd(dac_up2 vss) %vd(dac_up1 vss) %vd(dac_up0 vss)
+ %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss) %vd(code5 vss)
+ %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)
+ %vd(valid vss)] sar_output
.model sar_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends sar_digital
