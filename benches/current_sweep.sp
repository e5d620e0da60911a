* Hemtrip decision time and VGND against the domain current at code 8

.include sensor_fixture.spice

.param rise=2n
vvdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 2u 0 {2u+rise} {vdd})
vload load_src 0 0
vtrimi5 trimi5_src 0 0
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

* Calibration, then test mode from 62 us, armed by 85 us
vtest test_src 0 pwl(0 0 62u 0 {62u+rise} {vdd})

* Six blanked windows of 30 us, BLANK falling at 100, 130 ... 250 us, then
* sensing from 290 us through the slow ramp
vblank blank_src 0 pwl(0 0 80u 0 {80u+rise} {vdd}
+ 100u {vdd} {100u+rise} 0 120u 0 {120u+rise} {vdd} 130u {vdd} {130u+rise} 0
+ 150u 0 {150u+rise} {vdd} 160u {vdd} {160u+rise} 0 180u 0 {180u+rise} {vdd} 190u {vdd} {190u+rise} 0
+ 210u 0 {210u+rise} {vdd} 220u {vdd} {220u+rise} 0 240u 0 {240u+rise} {vdd} 250u {vdd} {250u+rise} 0
+ 270u 0 {270u+rise} {vdd} 290u {vdd} {290u+rise} 0)

* 40, 48, 64, 96, 128 and 186 uA in the windows, then 0 to 200 uA in 400 us,
* slow enough that VGND on 200 pF lags by about 1 mV
vdomain_current domain_current 0 pwl(0 40u 91u 40u 92u 40u
+ 121u 40u 122u 48u 151u 48u 152u 64u 181u 64u 182u 96u 211u 96u 212u 128u 241u 128u 242u 186u
+ 271u 186u 272u 0 290u 0 690u 200u)

.control
save v(vdd) v(vgnd) v(blank) v(pass_fail)
tran 0.1u 695u 0 0.5u
meas tran supply find v(vdd) at=60u
let half = supply/2

let decision_40u = -1
let decision_48u = -1
let decision_64u = -1
let decision_96u = -1
let decision_128u = -1
let decision_186u = -1
meas tran decision_40u trig v(blank) val=$&half fall=1 td=99u targ v(pass_fail) val=$&half rise=1 td=99u
meas tran decision_48u trig v(blank) val=$&half fall=1 td=129u targ v(pass_fail) val=$&half rise=1 td=129u
meas tran decision_64u trig v(blank) val=$&half fall=1 td=159u targ v(pass_fail) val=$&half rise=1 td=159u
meas tran decision_96u trig v(blank) val=$&half fall=1 td=189u targ v(pass_fail) val=$&half rise=1 td=189u
meas tran decision_128u trig v(blank) val=$&half fall=1 td=219u targ v(pass_fail) val=$&half rise=1 td=219u
meas tran decision_186u trig v(blank) val=$&half fall=1 td=249u targ v(pass_fail) val=$&half rise=1 td=249u
if (decision_40u gt 0) and (decision_40u lt 20u)
  let decision_40u_us = decision_40u*1e6
  print decision_40u_us
else
  echo "decision_40u_us = none"
end
if (decision_48u gt 0) and (decision_48u lt 20u)
  let decision_48u_us = decision_48u*1e6
  print decision_48u_us
else
  echo "decision_48u_us = none"
end
if (decision_64u gt 0) and (decision_64u lt 20u)
  let decision_64u_us = decision_64u*1e6
  print decision_64u_us
else
  echo "decision_64u_us = none"
end
if (decision_96u gt 0) and (decision_96u lt 20u)
  let decision_96u_us = decision_96u*1e6
  print decision_96u_us
else
  echo "decision_96u_us = none"
end
if (decision_128u gt 0) and (decision_128u lt 20u)
  let decision_128u_us = decision_128u*1e6
  print decision_128u_us
else
  echo "decision_128u_us = none"
end
if (decision_186u gt 0) and (decision_186u lt 20u)
  let decision_186u_us = decision_186u*1e6
  print decision_186u_us
else
  echo "decision_186u_us = none"
end

* Domain current = (t - 290 us) x 0.5 uA/us on the ramp
meas tran vgnd_10u find v(vgnd) at=310u
meas tran vgnd_25u find v(vgnd) at=340u
meas tran vgnd_50u find v(vgnd) at=390u
meas tran vgnd_100u find v(vgnd) at=490u
meas tran vgnd_150u find v(vgnd) at=590u
meas tran vgnd_200u find v(vgnd) at=690u
print vgnd_10u
print vgnd_25u
print vgnd_50u
print vgnd_100u
print vgnd_150u
print vgnd_200u
.endc
