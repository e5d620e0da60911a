* Control logic at transistor level, the routed netlist of the OpenROAD flow on the kit's cells with its extracted wiring

.include ../build/gates/hemtrip_ctrl.spice

* Own supply source at VDD, so that the logic's current is measured apart
vlogic vdd_logic 0 {vdd}
xlogic vdd_logic vss clk rst_n test blank code4 code3 code2 code1 code0 trim_load
+ trim_i5 trim_i4 trim_i3 trim_i2 trim_i1 trim_i0 pass_fail
+ foot_on iso_on cal_on bias_en dac_code4 dac_code3 dac_code2 dac_code1 dac_code0
+ trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 cal_done sensing hemtrip_ctrl
