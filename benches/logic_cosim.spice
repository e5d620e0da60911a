* Control logic in Icarus
ainputs [clk rst_n test blank code4 code3 code2 code1 code0 trim_load trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 pass_fail]
+ [d_clk d_rst_n d_test d_blank d_code4 d_code3 d_code2 d_code1 d_code0 d_load d_trimi5 d_trimi4 d_trimi3 d_trimi2 d_trimi1 d_trimi0 d_cmp] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}
actrl [d_clk d_rst_n d_test d_blank d_code4 d_code3 d_code2 d_code1 d_code0 d_load d_trimi5 d_trimi4 d_trimi3 d_trimi2 d_trimi1 d_trimi0 d_cmp]
+ [d_foot d_iso d_cal d_en d_k4 d_k3 d_k2 d_k1 d_k0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_sensing] hemtrip_ctrl
.model hemtrip_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hemtrip_ctrl.vvp"]
aoutputs [d_foot d_iso d_cal d_en d_k4 d_k3 d_k2 d_k1 d_k0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_sensing]
+ [foot_on iso_on cal_on bias_en dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 cal_done sensing] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
