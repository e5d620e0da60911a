* Hemtrip supply current in test mode at code 8 and in normal mode, trim loaded at midscale

.include midscale_test.spice

* The domain has its own supply source, so only the sensor's VDD source is
* measured. The reference branch flows from it and counts.

* Test mode from 14 us, normal mode from 110 us
vtest test_src 0 pwl(0 0 14u 0 {14u+rise} {vdd} 110u {vdd} {110u+rise} 0)

* Sensing at 16 uA (PASS_FAIL low) from 35 us, at 48 uA (high) from 75 us
vblank blank_src 0 pwl(0 0 30u 0 {30u+rise} {vdd} 35u {vdd} {35u+rise} 0
+ 70u 0 {70u+rise} {vdd} 75u {vdd} {75u+rise} 0)
vdomain_current domain_current 0 pwl(0 16u 71u 16u 72u 48u)

.control
save v(pass_fail) i(vvdd)
tran 0.1u 150u 0 0.5u
meas tran supply_16u avg i(vvdd) from=50u to=70u
meas tran supply_48u avg i(vvdd) from=90u to=110u
meas tran supply_normal avg i(vvdd) from=130u to=150u
meas tran pass_16u find v(pass_fail) at=69u
meas tran pass_48u find v(pass_fail) at=109u
let idd_16u_ua = -1e6*supply_16u
let idd_48u_ua = -1e6*supply_48u
let normal_ua = -1e6*supply_normal
let test_ua = idd_16u_ua
if idd_48u_ua gt idd_16u_ua
  let test_ua = idd_48u_ua
end
print idd_16u_ua
print idd_48u_ua
print pass_16u
print pass_48u
print test_ua
print normal_ua
.endc
