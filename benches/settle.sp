* Hemtrip trip at the earliest arming after EN against a trip 50 us later

.include sensor_fixture.spice

* Restore the project's tolerance, since at the fixture's 1e-3 the two trips
* differed by 0.09 % against 0.0005 % at 1e-4
.option reltol=1e-4

* Calibration by search, then normal mode, so EN rises from a powered-down bias
* when TEST rises at 80.2 us. Synchronised TEST raises EN at the clock edge of
* 81.5 us, and the logic arms arm_cycles edges later, since BLANK is already high.
* The first BLANK fall comes 0.1 us after that edge, the second one 50 us after
* the first. Each starts the same ramp, 0.5 % of 32 uA a microsecond from 98 %,
* so the trip falls within a few microseconds of the start, while a bias that
* is still settling would show. Both trips carry the same ramp lag.
.param rise=2n arm_cycles=17 rate=5
.param first={81.6u + arm_cycles*1u} window={45u/rate} second={first + max(50u, window + 5u)}
.param low=31.36u slope={rate*32m}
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
vtest test_src 0 pwl(0 0 80.2u 0 {80.2u+rise} {vdd})
vblank blank_src 0 pwl(0 0 60u 0 {60u+rise} {vdd}
+ {first} {vdd} {first+rise} 0 {first+window} 0 {first+window+rise} {vdd}
+ {second} {vdd} {second+rise} 0 {second+window} 0 {second+window+rise} {vdd})
vdomain_current domain_current 0 pwl(0 {low} {first} {low} {first+window} {low+slope*window}
+ {first+window+1u} {low} {second} {low} {second+window} {low+slope*window} {second+window+1u} {low})

* Armed and blanked between the two measurements, and sensing in the second,
* quiet windows with the logic's outputs held
.param quiet_first_start={ceil((first + window)/1u) + 1} quiet_first_end={floor(second/1u) - 1}
+ quiet_second_start={ceil(second/1u) + 1} quiet_second_end={floor((second + window)/1u) - 1}

.tran 0.1u {second+window+2u} 0 0.5u

.control
save v(vdd) v(blank) v(pass_fail) v(sensing) v(domain_current)
+ v(xsensor.vbp) v(xsensor.vcasp) v(xsensor.vbn) v(xsensor.vcasn)
run
meas tran supply find v(vdd) at=60u
let half = supply/2

* Starts and ends of the two measurements, from BLANK itself
meas tran first_start when v(blank)=$&half fall=1 td=61u
meas tran first_end when v(blank)=$&half rise=1 td=$&first_start
meas tran second_start when v(blank)=$&half fall=1 td=$&first_end
meas tran second_end when v(blank)=$&half rise=1 td=$&second_start

* The first fall must start sensing, or it was not the earliest moment
let probe_first = first_start + 1u
meas tran sensing_first find v(sensing) at=$&probe_first
let armed_first = sensing_first gt half
print armed_first

* Bias lines at each start
meas tran vbp_first find v(xsensor.vbp) at=$&first_start
meas tran vbp_second find v(xsensor.vbp) at=$&second_start
meas tran vcasp_first find v(xsensor.vcasp) at=$&first_start
meas tran vcasp_second find v(xsensor.vcasp) at=$&second_start
meas tran vbn_first find v(xsensor.vbn) at=$&first_start
meas tran vbn_second find v(xsensor.vbn) at=$&second_start
meas tran vcasn_first find v(xsensor.vcasn) at=$&first_start
meas tran vcasn_second find v(xsensor.vcasn) at=$&second_start
let vbp_step_mv = 1000*(vbp_first - vbp_second)
let vcasp_step_mv = 1000*(vcasp_first - vcasp_second)
let vbn_step_mv = 1000*(vbn_first - vbn_second)
let vcasn_step_mv = 1000*(vcasn_first - vcasn_second)
print vbp_step_mv
print vcasp_step_mv
print vbn_step_mv
print vcasn_step_mv

let trip_first = -1
let trip_second = -1
meas tran trip_first when v(pass_fail)=$&half rise=1 td=$&first_start
meas tran trip_second when v(pass_fail)=$&half rise=1 td=$&second_start
if armed_first and (trip_first gt first_start) and (trip_first lt first_end) and (trip_second gt second_start) and (trip_second lt second_end)
  meas tran first_amps find v(domain_current) at=$&trip_first
  meas tran second_amps find v(domain_current) at=$&trip_second
  let first_ua = 1e6*first_amps
  let second_ua = 1e6*second_amps
  let first_delay_us = 1e6*(trip_first - first_start)
  let second_delay_us = 1e6*(trip_second - second_start)
  let shift_pct = 100*abs(first_amps/second_amps - 1)
  print first_ua
  print second_ua
  print first_delay_us
  print second_delay_us
  print shift_pct
else
  echo "shift_pct = none"
end
.endc
