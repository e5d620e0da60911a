* Stimulus of the vgnd testbench: midscale trim loaded after reset, code 8,
* TEST set by the testbench. idd starts armed and holds its own sources.

.param rise=2n
vvdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 2u 0 {2u+rise} {vdd})
vload load_src 0 pwl(0 {vdd} 5u {vdd} {5u+rise} 0)
vtrimi5 trimi5_src 0 {vdd}
vtrimi4 trimi4_src 0 0
vtrimi3 trimi3_src 0 0
vtrimi2 trimi2_src 0 0
vtrimi1 trimi1_src 0 0
vtrimi0 trimi0_src 0 0
vcode4 code4_src 0 0
vcode3 code3_src 0 {vdd}
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0
