* Hemtrip supply current in test mode at code 8 and in normal mode, trim loaded at midscale, logic at transistor level

.include sensor_frame.spice
.include logic_gates.spice
.include sensor_macro.spice
.include midscale_test.spice

* The domain has its own supply source, so only the sensor's VDD source and
* the logic's are measured. The reference branch flows from VDD and counts.

* Test mode from 10 us, normal mode from 52 us
vtest test_src 0 pwl(0 0 10u 0 {10u+rise} {vdd} 52u {vdd} {52u+rise} 0)

* Sensing at 16 uA (PASS_FAIL low) from 32 us, at 48 uA (high) from 44 us.
* Each window is four clock periods, since the logic at transistor level
* makes every clock edge about eight times as costly.
vblank blank_src 0 pwl(0 0 27u 0 {27u+rise} {vdd} 32u {vdd} {32u+rise} 0
+ 42u 0 {42u+rise} {vdd} 44u {vdd} {44u+rise} 0)
vdomain_current domain_current 0 pwl(0 16u 42.5u 16u 43.5u 48u)

.control
save v(pass_fail) i(vvdd) i(vlogic)
tran 0.1u 59u 0 0.5u
meas tran supply_16u avg i(vvdd) from=38u to=42u
meas tran supply_48u avg i(vvdd) from=48u to=52u
meas tran supply_normal avg i(vvdd) from=55u to=59u
meas tran logic_16u avg i(vlogic) from=38u to=42u
meas tran logic_48u avg i(vlogic) from=48u to=52u
meas tran logic_normal avg i(vlogic) from=55u to=59u
meas tran pass_16u find v(pass_fail) at=41.5u
meas tran pass_48u find v(pass_fail) at=51.5u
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
