* Hemtrip trip threshold at code 1 after calibration by the logic

.include ../sensor_fixture.spice

* RST_N starts calibration at 5 us, TEST rises during it at 40 us, and a
* BLANK pulse arms the logic and opens the footer at 79 us with code 1.
.param rise=2n
vvdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 5u 0 {5u+rise} {vdd})
vload load_src 0 0
vtrimi5 trimi5_src 0 0
vtrimi4 trimi4_src 0 0
vtrimi3 trimi3_src 0 0
vtrimi2 trimi2_src 0 0
vtrimi1 trimi1_src 0 0
vtrimi0 trimi0_src 0 0
vcode4 code4_src 0 0
vcode3 code3_src 0 0
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 {vdd}
vtest test_src 0 pwl(0 0 40u 0 {40u+rise} {vdd})
vblank blank_src 0 pwl(0 0 70u 0 {70u+rise} {vdd} 79u {vdd} {79u+rise} 0)

* Ramp 0.75 to 1.15 of 4 uA in 250 us (6.4 nA/us), wide enough for a trip 20 %
* low. VGND first charges to V_SNS at 3 uA for 21 us.
vdomain_current domain_current 0 pwl(0 0 70u 0 71u 3u 100u 3u 350u 4.6u)

* Sensing from the BLANK fall is a quiet window, with the logic's outputs held
.param quiet_first_start=80

.control
save v(vdd) v(pass_fail) v(cal_done) v(trim_o5) v(trim_o4) v(trim_o3) v(trim_o2) v(trim_o1) v(trim_o0)
tran 0.1u 351u 0 0.5u
meas tran supply find v(vdd) at=60u
let half = supply/2

* trim register once calibration is done
meas tran done_level find v(cal_done) at=90u
meas tran level5 find v(trim_o5) at=90u
meas tran level4 find v(trim_o4) at=90u
meas tran level3 find v(trim_o3) at=90u
meas tran level2 find v(trim_o2) at=90u
meas tran level1 find v(trim_o1) at=90u
meas tran level0 find v(trim_o0) at=90u
if done_level gt half
  let trim_found = 32*(level5 gt half) + 16*(level4 gt half) + 8*(level3 gt half) + 4*(level2 gt half) + 2*(level1 gt half) + (level0 gt half)
  print trim_found
else
  echo "error: calibration is not done at 90 us"
end

let crossing = -1
meas tran crossing when v(pass_fail)=$&half rise=1 td=100u
if (crossing gt 100u) and (crossing lt 350u)
  let trip_ua = 3 + 1.6*(crossing - 100u)/250u
  print trip_ua
else
  echo "error: no trip between 0.75 and 1.15 of 4 uA"
end
.endc
