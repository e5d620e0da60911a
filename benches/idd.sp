* Hemtrip supply current in test mode at code 8, trim loaded at midscale

.include sensor_fixture.spice

* The domain has its own supply source, so only the sensor's VDD source is
* measured; the reference branch flows from it and counts.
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

* Sensing at 16 uA (PASS_FAIL low) from 35 us, at 48 uA (high) from 75 us
vtest test_src 0 pwl(0 0 14u 0 {14u+rise} {vdd})
vblank blank_src 0 pwl(0 0 30u 0 {30u+rise} {vdd} 35u {vdd} {35u+rise} 0
+ 70u 0 {70u+rise} {vdd} 75u {vdd} {75u+rise} 0)
idomain vddd vgnd pwl(0 16u 71u 16u 72u 48u)

.control
save v(pass_fail) i(vvdd)
tran 0.1u 110u 0 0.5u
meas tran supply_16u avg i(vvdd) from=50u to=70u
meas tran supply_48u avg i(vvdd) from=90u to=110u
meas tran pass_16u find v(pass_fail) at=69u
meas tran pass_48u find v(pass_fail) at=109u
let idd_16u_ua = -1e6*supply_16u
let idd_48u_ua = -1e6*supply_48u
let test_ua = idd_16u_ua
if idd_48u_ua gt idd_16u_ua
  let test_ua = idd_48u_ua
end
print idd_16u_ua
print idd_48u_ua
print pass_16u
print pass_48u
print test_ua
.endc
