* Hemtrip virtual-ground rise while sensing, trim loaded at midscale

.include sensor_fixture.spice
.include midscale_test.spice

vtest test_src 0 pwl(0 0 14u 0 {14u+rise} {vdd})

* Sensing at 48 uA from 35 us, then at 186 uA from 60 us
vblank blank_src 0 pwl(0 0 30u 0 {30u+rise} {vdd} 35u {vdd} {35u+rise} 0
+ 55u 0 {55u+rise} {vdd} 60u {vdd} {60u+rise} 0)
vdomain_current domain_current 0 pwl(0 48u 56u 48u 57u 186u)

* Sensing from each BLANK fall is a quiet window, with the logic's outputs held
.param quiet_first_start=36 quiet_first_end=54 quiet_second_start=61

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
