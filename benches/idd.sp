* Hemtrip supply current in test mode at code 8 and in normal mode, trim loaded at midscale, logic at transistor level

.include sensor_frame.spice
.include logic_gates.spice
.include sensor_macro.spice
.include midscale_test.spice

* Clock edges of a tester, since the logic's input stage draws current through them
.param clock_edge=2n

* The domain has its own supply source, so only the sensor's VDD source and
* the logic's are measured. The reference branch flows from VDD and counts.

* Test mode from 5 us, normal mode from 41 us
vtest test_src 0 pwl(0 0 5u 0 {5u+rise} {vdd} 41u {vdd} {41u+rise} 0)

* Sensing at 16 uA (PASS_FAIL low) from 27 us, at 48 uA (high) from 35 us.
* Each window is four clock periods, since the logic at transistor level
* makes every clock edge about eight times as costly.
vblank blank_src 0 pwl(0 0 20u 0 {20u+rise} {vdd} 27u {vdd} {27u+rise} 0
+ 34u 0 {34u+rise} {vdd} 35u {vdd} {35u+rise} 0)
vdomain_current domain_current 0 pwl(0 16u 34.2u 16u 34.7u 48u)

.control
save v(pass_fail) i(vvdd) i(vlogic)
tran 0.1u 46u 0 0.5u
meas tran supply_16u avg i(vvdd) from=30u to=34u
meas tran supply_48u avg i(vvdd) from=37u to=41u
meas tran supply_normal avg i(vvdd) from=42u to=46u
meas tran logic_16u avg i(vlogic) from=30u to=34u
meas tran logic_48u avg i(vlogic) from=37u to=41u
meas tran logic_normal avg i(vlogic) from=42u to=46u
meas tran pass_16u find v(pass_fail) at=33.5u
meas tran pass_48u find v(pass_fail) at=40.5u
let sensor_16u_ua = -1e6*supply_16u
let sensor_48u_ua = -1e6*supply_48u
let sensor_normal_ua = -1e6*supply_normal
let logic_16u_ua = -1e6*logic_16u
let logic_48u_ua = -1e6*logic_48u
let logic_normal_ua = -1e6*logic_normal
let idd_16u_ua = sensor_16u_ua + logic_16u_ua
let idd_48u_ua = sensor_48u_ua + logic_48u_ua
let normal_ua = sensor_normal_ua + logic_normal_ua
let test_ua = idd_16u_ua
if idd_48u_ua gt idd_16u_ua
  let test_ua = idd_48u_ua
end
let logic_ua = logic_16u_ua
if logic_48u_ua gt logic_16u_ua
  let logic_ua = logic_48u_ua
end
print sensor_16u_ua
print sensor_48u_ua
print sensor_normal_ua
print logic_16u_ua
print logic_48u_ua
print logic_normal_ua
print idd_16u_ua
print idd_48u_ua
print pass_16u
print pass_48u
print test_ua
print normal_ua
print logic_ua
.endc
