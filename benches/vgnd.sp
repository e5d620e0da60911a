* Hemtrip virtual-ground rise while sensing, trim loaded at midscale

.include sensor_fixture.spice

.param rise=2n
vvdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 2u 0 {2u+rise} {vdd})
vload load_src 0 pwl(0 {vdd} 10u {vdd} {10u+rise} 0)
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

* Sensing at 48 uA from 35 us, then at 186 uA from 60 us
vtest test_src 0 pwl(0 0 14u 0 {14u+rise} {vdd})
vblank blank_src 0 pwl(0 0 30u 0 {30u+rise} {vdd} 35u {vdd} {35u+rise} 0
+ 55u 0 {55u+rise} {vdd} 60u {vdd} {60u+rise} 0)
idomain vddd vgnd pwl(0 48u 56u 48u 57u 186u)

.control
save v(vgnd) v(pass_fail)
tran 0.1u 80u 0 0.5u
meas tran rise_v find v(vgnd) at=54u
meas tran vgnd_186u_v find v(vgnd) at=79u
meas tran settling_v find v(vgnd) at=50u
let drift_mv = 1000*(rise_v - settling_v)
print rise_v
print vgnd_186u_v
print drift_mv
.endc
