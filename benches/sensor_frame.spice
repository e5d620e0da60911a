* Whole sensor less its control logic and the analog macro's instance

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
