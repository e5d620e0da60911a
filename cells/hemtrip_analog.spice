* Hemtrip analog macro

.include hemtrip_core.spice

.subckt hemtrip_analog VDD VSS VGND IREF CMP FOOT_ON ISO_ON CAL_ON EN
+ CODE4 CODE3 CODE2 CODE1 CODE0 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* Logic outputs into the blocks
xbuf_foot foot_b FOOT_ON VDD VSS sg13g2_buf_1
xbuf_iso iso_b ISO_ON VDD VSS sg13g2_buf_1
xbuf_cal cal_b CAL_ON VDD VSS sg13g2_buf_1
xbuf_en en_b EN VDD VSS sg13g2_buf_1
xbuf_code4 code4_b CODE4 VDD VSS sg13g2_buf_1
xbuf_code3 code3_b CODE3 VDD VSS sg13g2_buf_1
xbuf_code2 code2_b CODE2 VDD VSS sg13g2_buf_1
xbuf_code1 code1_b CODE1 VDD VSS sg13g2_buf_1
xbuf_code0 code0_b CODE0 VDD VSS sg13g2_buf_1
xbuf_trim5 trim5_b TRIM5 VDD VSS sg13g2_buf_1
xbuf_trim4 trim4_b TRIM4 VDD VSS sg13g2_buf_1
xbuf_trim3 trim3_b TRIM3 VDD VSS sg13g2_buf_1
xbuf_trim2 trim2_b TRIM2 VDD VSS sg13g2_buf_1
xbuf_trim1 trim1_b TRIM1 VDD VSS sg13g2_buf_1
xbuf_trim0 trim0_b TRIM0 VDD VSS sg13g2_buf_1

* Blocks
xswitch VDD VSS VGND SNS foot_b iso_b cal_b VBP VBN hemtrip_switch
xbias VDD VSS IREF en_b VBP VCASP VBN VCASN hemtrip_bias
xcalsrc VDD SNS VBP VCASP cal_b VSS hemtrip_calsrc
xdac VDD VSS X VBP VCASP VBN trim0_b trim1_b trim2_b trim3_b trim4_b trim5_b
+ code0_b code1_b code2_b code3_b code4_b VCASN en_b hemtrip_dac
xcore VDD VSS SNS X VCASN VBP VBN en_b CMP hemtrip_core

* Wires between the blocks, estimates; the core's own come from its extraction
XCSNS SNS VSS cparasitic c=30f  ; switch and calibration source to the core
XCX X VSS cparasitic c=10f  ; DAC to the core
.ends hemtrip_analog
