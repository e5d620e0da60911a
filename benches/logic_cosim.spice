* Control logic in Icarus
ainputs [clk rst_n test blank code4 code3 code2 code1 code0 trim_load trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 pass_fail quiet]
+ [d_clock_pin d_rst_n d_test d_blank d_code4 d_code3 d_code2 d_code1 d_code0 d_load d_trimi5 d_trimi4 d_trimi3 d_trimi2 d_trimi1 d_trimi0 d_cmp d_quiet] pin_in
.model pin_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* Clock from the pin, or in the testbench's quiet windows from an oscillator
vclock_control clock_control 0 1
aclock_oscillator clock_control d_clock_free clock_oscillator
.model clock_oscillator d_osc(cntl_array=[0 1] freq_array=[1e6 1e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aclock_quiet [d_clock_free d_quiet] d_clock_quiet clock_and
.model clock_and d_and(rise_delay=1e-12 fall_delay=1e-12)
aclock [d_clock_pin d_clock_quiet] d_clk clock_or
.model clock_or d_or(rise_delay=1e-12 fall_delay=1e-12)
actrl [d_clk d_rst_n d_test d_blank d_code4 d_code3 d_code2 d_code1 d_code0 d_load d_trimi5 d_trimi4 d_trimi3 d_trimi2 d_trimi1 d_trimi0 d_cmp]
+ [d_foot d_iso d_cal d_en d_k4 d_k3 d_k2 d_k1 d_k0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_sensing] hemtrip_ctrl
.model hemtrip_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hemtrip_ctrl.vvp"]
aoutputs [d_foot d_iso d_cal d_en d_k4 d_k3 d_k2 d_k1 d_k0 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_sensing]
+ [foot_on iso_on cal_on bias_en dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 cal_done sensing] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
