* Hemtrip whole-sensor function from a supply ramp

.include sensor_fixture.spice

* Tolerance of 5e-4, since at the fixture's 1e-3 the sensing at code 1
* stopped with 'timestep too small' at ss_cold and ss_hot
.option reltol=5e-4

* Supply ramp and reset; RST_N pulses again in test mode at 390 us
.param rise=2n
vvdd vdd 0 pwl(0 0 10u {vdd})
vrst rst_src 0 pwl(0 0 20u 0 {20u+rise} {vdd} 390u {vdd} {390u+rise} 0 392u 0 {392u+rise} {vdd})

* TEST rises during calibration, falls for normal mode, rises with BLANK low,
* glitches low for 0.4 us while sensing, and rises again with BLANK already high
vtest test_src 0 pwl(0 0 40u 0 {40u+rise} {vdd} 100u {vdd} {100u+rise} 0 135u 0 {135u+rise} {vdd}
+ 190.5u {vdd} {190.5u+rise} 0 190.9u 0 {190.9u+rise} {vdd} 470u {vdd} {470u+rise} 0 475u 0 {475u+rise} {vdd})

* Blanking windows; the one at 472 us falls before the logic can arm
vblank blank_src 0 pwl(0 0
+ 160u 0 {160u+rise} {vdd} 178u {vdd} {178u+rise} 0
+ 205u 0 {205u+rise} {vdd} 215u {vdd} {215u+rise} 0
+ 240u 0 {240u+rise} {vdd} 250u {vdd} {250u+rise} 0
+ 262u 0 {262u+rise} {vdd} 272u {vdd} {272u+rise} 0
+ 290u 0 {290u+rise} {vdd} 300u {vdd} {300u+rise} 0
+ 330u 0 {330u+rise} {vdd} 340u {vdd} {340u+rise} 0
+ 380u 0 {380u+rise} {vdd} 385u {vdd} {385u+rise} 0
+ 472u 0 {472u+rise} {vdd} 477u {vdd} {477u+rise} 0
+ 496u 0 {496u+rise} {vdd} 500u {vdd} {500u+rise} 0)

* Threshold code 8, then 31 from 240.5 us, 1 from 290.5 us, 8 from 380.5 us, 0 from 496.5 us
vcode4 code4_src 0 pwl(0 0 240.5u 0 {240.5u+rise} {vdd} 290.5u {vdd} {290.5u+rise} 0)
vcode3 code3_src 0 pwl(0 {vdd} 290.5u {vdd} {290.5u+rise} 0 380.5u 0 {380.5u+rise} {vdd} 496.5u {vdd} {496.5u+rise} 0)
vcode2 code2_src 0 pwl(0 0 240.5u 0 {240.5u+rise} {vdd} 290.5u {vdd} {290.5u+rise} 0)
vcode1 code1_src 0 pwl(0 0 240.5u 0 {240.5u+rise} {vdd} 290.5u {vdd} {290.5u+rise} 0)
vcode0 code0_src 0 pwl(0 0 240.5u 0 {240.5u+rise} {vdd} 380.5u {vdd} {380.5u+rise} 0)
vload load_src 0 0
vtrimi5 trimi5_src 0 0
vtrimi4 trimi4_src 0 0
vtrimi3 trimi3_src 0 0
vtrimi2 trimi2_src 0 0
vtrimi1 trimi1_src 0 0
vtrimi0 trimi0_src 0 0

* Domain current: 48 uA, 10 mA in normal mode, then 16, 186, 62, 6, 2, 48 and 1 uA
vdomain_current domain_current 0 pwl(0 48u 100u 48u 101u 10m 128u 10m 129u 48u
+ 205.5u 48u 206u 16u 240.5u 16u 241u 186u 262.5u 186u 263u 62u
+ 290.5u 62u 291u 6u 330.5u 6u 331u 2u 380.5u 2u 381u 48u 496.5u 48u 497u 1u)

* Sensing at code 1 from the BLANK falls at 300 us and 340 us and at CODE 0
* from 500 us is quiet, with the logic's outputs held
.param quiet_first_start=301 quiet_first_end=329 quiet_second_start=341 quiet_second_end=379
+ quiet_third_start=501 quiet_third_end=544

* Switching spikes of 5 mA and 2 ns, in normal mode and while blanked
bspikes vddd vgnd i = v(spikes) * min(1, max(0, (v(vddd) - v(vgnd)) / 50m))
vspikes spikes 0 pwl(0 0
+ 110u 0 110.001u 5m 110.002u 0 115u 0 115.001u 5m 115.002u 0
+ 120u 0 120.001u 5m 120.002u 0 125u 0 125.001u 5m 125.002u 0
+ 166u 0 166.001u 5m 166.002u 0 169u 0 169.001u 5m 169.002u 0
+ 172u 0 172.001u 5m 172.002u 0 175u 0 175.001u 5m 175.002u 0)

.control
save v(vdd) v(vgnd) v(iref) v(pass_fail) v(blank) v(cal_done) v(sensing)
+ v(trim_o5) v(trim_o4) v(trim_o3) v(trim_o2) v(trim_o1) v(trim_o0)
tran 0.1u 545u 0 0.5u

meas tran supply find v(vdd) at=100u
let half = supply/2

* Domain and reference pin within the rails through the supply ramp
meas tran vgnd_ramp_max max v(vgnd) from=0 to=20u
meas tran iref_ramp_min min v(iref) from=0 to=20u

* Calibrates within 64 cycles of reset release, trim inside its range
meas tran done_at_84 find v(cal_done) at=84u
meas tran bit5 find v(trim_o5) at=95u
meas tran bit4 find v(trim_o4) at=95u
meas tran bit3 find v(trim_o3) at=95u
meas tran bit2 find v(trim_o2) at=95u
meas tran bit1 find v(trim_o1) at=95u
meas tran bit0 find v(trim_o0) at=95u
let trim_code = floor((32*bit5 + 16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/supply + 0.5)
let calibrates = (done_at_84 lt half) or (trim_code lt 1) or (trim_code gt 62)

* Footer held on by TEST during calibration
meas tran vgnd_calibration max v(vgnd) from=40u to=100u
let keeps_test_in_calibration = vgnd_calibration ge 0.05

* Normal mode at 10 mA with spikes
meas tran vgnd_bypass max v(vgnd) from=100.5u to=129u
meas tran pass_bypass max v(pass_fail) from=100u to=130u
let bypasses = (vgnd_bypass ge 0.05) or (pass_bypass ge half)

* TEST rising with BLANK low
meas tran vgnd_test_low_blank max v(vgnd) from=136u to=160u
let keeps_test_blank_low = vgnd_test_low_blank ge 0.05

* Blanked spikes
meas tran pass_blanked max v(pass_fail) from=160u to=178u
let blanks = pass_blanked ge half

* Code 8: 48 uA flags, 16 uA does not
meas tran pass_48u find v(pass_fail) at=190u
let flags_code8 = pass_48u lt half
let decision = -1
meas tran decision trig v(blank) val=$&half fall=1 td=177u targ v(pass_fail) val=$&half rise=1 td=177u
meas tran pass_16u max v(pass_fail) from=216u to=240u
let passes_code8 = pass_16u ge half

* Code 31: 186 uA flags, 62 uA does not
let decision_code31 = -1
meas tran decision_code31 trig v(blank) val=$&half fall=1 td=249u targ v(pass_fail) val=$&half rise=1 td=249u
meas tran pass_186u find v(pass_fail) at=262u
let flags_code31 = pass_186u lt half
meas tran pass_62u max v(pass_fail) from=273u to=290u
let passes_code31 = pass_62u ge half

* Code 1: 6 uA flags, 2 uA does not
let decision_code1 = -1
meas tran decision_code1 trig v(blank) val=$&half fall=1 td=299u targ v(pass_fail) val=$&half rise=1 td=299u
meas tran pass_6u find v(pass_fail) at=330u
let flags_code1 = pass_6u lt half
meas tran pass_2u max v(pass_fail) from=341u to=380u
let passes_code1 = pass_2u ge half

* RST_N pulse in test mode, BLANK low throughout recalibration
meas tran vgnd_reset max v(vgnd) from=395u to=470u
let keeps_reset_pulse = vgnd_reset ge 0.05

* Arming: a short TEST low, and BLANK falling before the logic arms
meas tran vgnd_test_glitch max v(vgnd) from=192u to=205u
let keeps_test_glitch = vgnd_test_glitch ge 0.05
meas tran vgnd_early_blank max v(vgnd) from=478u to=495u
meas tran sensing_early_blank max v(sensing) from=478u to=495u
let keeps_early_blank = (vgnd_early_blank ge 0.05) or (sensing_early_blank ge half)

* Mode edges while sensing at 48 uA: the TEST glitch at 190.5 us and the RST_N
* pulse at 390 us close the footer and open the isolating switch together
meas tran vgnd_before_test find v(vgnd) at=190.4u
meas tran vgnd_test_edge max v(vgnd) from=190.4u to=191.5u
meas tran vgnd_before_reset find v(vgnd) at=389.9u
meas tran vgnd_reset_edge max v(vgnd) from=389.9u to=391u
let edge_rise_mv = 1000*max(vgnd_test_edge - vgnd_before_test, vgnd_reset_edge - vgnd_before_reset)

* CODE 0 flags 1 uA while sensing. PASS_FAIL may already be high before
* BLANK falls, since at CODE 0 nothing but leakage sets X, so the decision
* time is printed only where it rises.
let decision_code0 = -1
meas tran decision_code0 trig v(blank) val=$&half fall=1 td=499u targ v(pass_fail) val=$&half rise=1 td=499u
meas tran pass_1u find v(pass_fail) at=544u
meas tran sensing_1u find v(sensing) at=544u
let code0_errors = (pass_1u lt half) or (sensing_1u lt half)

let errors = calibrates + keeps_test_in_calibration + bypasses + keeps_test_blank_low + blanks
+ + flags_code8 + passes_code8 + flags_code31 + passes_code31 + flags_code1 + passes_code1 + keeps_reset_pulse
let arming_errors = keeps_test_glitch + keeps_early_blank

print trim_code
print calibrates
print keeps_test_in_calibration
print bypasses
print keeps_test_blank_low
print blanks
print flags_code8
print passes_code8
print flags_code31
print passes_code31
print flags_code1
print passes_code1
print keeps_reset_pulse
print keeps_test_glitch
print keeps_early_blank
if decision gt 0
  let decision_us = decision*1e6
  print decision_us
else
  echo "decision_us = none"
end
if (decision_code31 gt 0) and (decision_code31 lt 12u)
  let decision_code31_us = decision_code31*1e6
  print decision_code31_us
else
  echo "decision_code31_us = none"
end
if (decision_code1 gt 0) and (decision_code1 lt 30u)
  let decision_code1_us = decision_code1*1e6
  print decision_code1_us
else
  echo "decision_code1_us = none"
end
if (decision_code0 gt 0) and (decision_code0 lt 45u)
  let decision_code0_us = decision_code0*1e6
  print decision_code0_us
else
  echo "decision_code0_us = none"
end
print edge_rise_mv
print errors
print arming_errors
print code0_errors
.endc
