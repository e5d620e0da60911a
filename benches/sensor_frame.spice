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

* Clock, 1 MHz through 1 kohm with 2 ns edges, crossing half the supply at
* 0.5 us. Edges of 100 ns let a rejected analog step cross the bridge's
* threshold after Icarus had taken it, a time reversal that failed one trip
* run in 40, and cost about as much once the quiet windows below were in.
*
* A testbench may name up to four quiet windows, in clock periods, in which no
* output of the logic changes and its only changing input is the comparator,
* which it samples in calibration alone. There the pin's source stops and an
* XSPICE oscillator of the same phase clocks the logic (logic_cosim.spice), so
* each window costs a few time points a period instead of about twenty. Outside
* the windows the oscillator would let a rejected analog step deliver an input
* to Icarus late, which the shim reports as a time reversal and which fails the
* run.
.param clock_edge=2n
.param quiet_first_start=1e9 quiet_first_end=2e9 quiet_second_start=3e9 quiet_second_end=4e9
+ quiet_third_start=5e9 quiet_third_end=6e9 quiet_fourth_start=7e9 quiet_fourth_end=8e9
vclock_first clk_src clock_second pulse(0 {vdd} {0.5u - clock_edge/2} {clock_edge} {clock_edge} {0.5u - clock_edge} 1u
+ {quiet_first_start})
vclock_second clock_second clock_third pulse(0 {vdd} {quiet_first_end*1u + 0.5u - clock_edge/2} {clock_edge} {clock_edge}
+ {0.5u - clock_edge} 1u {quiet_second_start - quiet_first_end})
vclock_third clock_third clock_fourth pulse(0 {vdd} {quiet_second_end*1u + 0.5u - clock_edge/2} {clock_edge} {clock_edge}
+ {0.5u - clock_edge} 1u {quiet_third_start - quiet_second_end})
vclock_fourth clock_fourth clock_fifth pulse(0 {vdd} {quiet_third_end*1u + 0.5u - clock_edge/2} {clock_edge} {clock_edge}
+ {0.5u - clock_edge} 1u {quiet_fourth_start - quiet_third_end})
vclock_fifth clock_fifth 0 pulse(0 {vdd} {quiet_fourth_end*1u + 0.5u - clock_edge/2} {clock_edge} {clock_edge}
+ {0.5u - clock_edge} 1u)
rclock clk_src clk 1k
vquiet quiet 0 pwl(0 0 {quiet_first_start*1u + 0.25u} 0 {quiet_first_start*1u + 0.26u} {vdd}
+ {quiet_first_end*1u + 0.25u} {vdd} {quiet_first_end*1u + 0.26u} 0
+ {quiet_second_start*1u + 0.25u} 0 {quiet_second_start*1u + 0.26u} {vdd}
+ {quiet_second_end*1u + 0.25u} {vdd} {quiet_second_end*1u + 0.26u} 0
+ {quiet_third_start*1u + 0.25u} 0 {quiet_third_start*1u + 0.26u} {vdd}
+ {quiet_third_end*1u + 0.25u} {vdd} {quiet_third_end*1u + 0.26u} 0
+ {quiet_fourth_start*1u + 0.25u} 0 {quiet_fourth_start*1u + 0.26u} {vdd}
+ {quiet_fourth_end*1u + 0.25u} {vdd} {quiet_fourth_end*1u + 0.26u} 0)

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
