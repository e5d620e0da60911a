* Analog macro; PASS_FAIL carries 20 fF of pin and wire
xsensor vdd vss vgnd iref pass_fail foot_on iso_on cal_on bias_en
+ dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 trim_o5 trim_o4 trim_o3 trim_o2 trim_o1 trim_o0 hemtrip_analog
cpass_fail pass_fail 0 20f
