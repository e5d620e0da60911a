* Whole-sensor fixture shared by the sensor testbenches

.include ../cells/hemtrip_analog.spice

* Domain supply on the sensor's rail, through its own source
vvss vss 0 0
edomain vddd 0 vdd 0 1
* Domain capacitance, swept for the datasheet
.param domain_cap=200p
cdomain vgnd 0 {domain_cap}

* Domain current, set in amps by each testbench's domain_current source. It
* collapses within 50 mV of the domain supply, as the logic's own current does.
bdomain vddd vgnd i = v(domain_current) * min(1, max(0, (v(vddd) - v(vgnd)) / 50m))

.include reference_sink.spice

* Clock, 1 MHz through 1 kohm
vclock clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
rclock clk_src clk 1k

* Input pins through 1 kohm
rrst rst_src rst_n 1k
rtest test_src test 1k
rblank blank_src blank 1k
rload load_src trim_load 1k
rcode4 code4_src code4 1k
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
rtrimi5 trimi5_src trim_i5 1k
rtrimi4 trimi4_src trim_i4 1k
rtrimi3 trimi3_src trim_i3 1k
rtrimi2 trimi2_src trim_i2 1k
rtrimi1 trimi1_src trim_i1 1k
rtrimi0 trimi0_src trim_i0 1k
cpins_rst rst_n 0 5f
cpins_test test 0 5f
cpins_blank blank 0 5f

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

* Analog macro; PASS_FAIL carries 20 fF of pin and wire
xsensor vdd vss vgnd iref pass_fail foot_on iso_on cal_on bias_en
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 hemtrip_analog
cpass_fail pass_fail 0 20f
