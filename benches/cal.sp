* Hemtrip calibration: cycles to CAL_DONE and distance from the ideal code

.include sensor_fixture.spice

* One transient: the search, then RST_N pulses with TRIM_LOAD high and TRIM_I
* counts through every code, 8 us a code from 80 us. The co-simulation can't
* be restarted in one session, and the mismatch sample must stay the same.
.param rise=2n step=8u first=80u
vvdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 5u 0 {5u+rise} {vdd} 66u {vdd} {66u+rise} 0 68u 0 {68u+rise} {vdd})
vload load_src 0 pwl(0 0 65u 0 {65u+rise} {vdd})
vtrimi0 trimi0_src 0 pulse(0 {vdd} {first+step} {rise} {rise} {step-rise} {2*step})
vtrimi1 trimi1_src 0 pulse(0 {vdd} {first+2*step} {rise} {rise} {2*step-rise} {4*step})
vtrimi2 trimi2_src 0 pulse(0 {vdd} {first+4*step} {rise} {rise} {4*step-rise} {8*step})
vtrimi3 trimi3_src 0 pulse(0 {vdd} {first+8*step} {rise} {rise} {8*step-rise} {16*step})
vtrimi4 trimi4_src 0 pulse(0 {vdd} {first+16*step} {rise} {rise} {16*step-rise} {32*step})
vtrimi5 trimi5_src 0 pulse(0 {vdd} {first+32*step} {rise} {rise} {32*step-rise} {64*step})
vcode4 code4_src 0 0
vcode3 code3_src 0 {vdd}
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0
vtest test_src 0 0
vblank blank_src 0 0
vdomain_current domain_current 0 48u

.control
save v(vdd) v(pass_fail) v(cal_done)
+ v(trim_o5) v(trim_o4) v(trim_o3) v(trim_o2) v(trim_o1) v(trim_o0)
tran 0.1u 593u 0 0.5u
meas tran supply find v(vdd) at=4u
let half = supply/2

let done_time = -1
meas tran done_time when v(cal_done)=$&half rise=1
if done_time gt 5u
  let cycles = ceil((done_time - 5u)/1u - 0.01)
  print cycles
else
  echo "cycles = none"
end

meas tran bit5 find v(trim_o5) at=65u
meas tran bit4 find v(trim_o4) at=65u
meas tran bit3 find v(trim_o3) at=65u
meas tran bit2 find v(trim_o2) at=65u
meas tran bit1 find v(trim_o1) at=65u
meas tran bit0 find v(trim_o0) at=65u
let searched = floor((32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/supply + 0.5)

* Ideal code: the last one at which the copy still wins (PASS_FAIL high)
let ideal = -1
let code = 0
while code le 63
  let sample_time = 80u + 8u*code + 7.5u
  meas tran level find v(pass_fail) at=$&sample_time
  if level gt half
    let ideal = code
  end
  let code = code + 1
end
let code_error_steps = abs(searched - ideal)
print searched
print ideal
print code_error_steps
.endc
