* Hemtrip trip threshold at code 8 after calibration by the logic

.include ../sensor_fixture.spice

* RST_N starts calibration at 5 us, TEST rises during it at 40 us, and a
* BLANK pulse arms the logic and opens the footer at 79 us.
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
vcode3 code3_src 0 {vdd}
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0
vtest test_src 0 pwl(0 0 40u 0 {40u+rise} {vdd})
vblank blank_src 0 pwl(0 0 70u 0 {70u+rise} {vdd} 79u {vdd} {79u+rise} 0)

* Ramp 0.9 to 1.1 of 32 uA in 190 us (33.7 nA/us), the rate of the trip
* testbench's trimmed half. Halving it moved this trip at tt from 31.959 to
* 31.889 uA (0.22 %). The model has no lag and reads about 0.5 % below it.
vdomain_current domain_current 0 pwl(0 0 70u 0 71u 28.8u 89u 28.8u 279u 35.2u)

* Sensing from the BLANK fall is a quiet window, with the logic's outputs held
.param quiet_first_start=80

.control
save v(vdd) v(pass_fail) v(cal_done) v(trim_o5) v(trim_o4) v(trim_o3) v(trim_o2) v(trim_o1) v(trim_o0)
tran 0.1u 280u 0 0.5u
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
meas tran crossing when v(pass_fail)=$&half rise=1 td=90u
if (crossing gt 90u) and (crossing lt 279u)
  let trip_ua = 28.8 + (35.2 - 28.8)*(crossing - 89u)/190u
  print trip_ua
else
  echo "error: no trip between 0.9 and 1.1 of 32 uA"
end
.endc
