* Hemtrip trip threshold at one code after calibration by the logic

.include ../sensor_fixture.spice

* Calibration at code 8 from 5 us, TEST at 62 us, and a BLANK pulse that
* arms the logic and opens the footer at 85 us, then a ramp of 0.9 to 1.1
* of the threshold
.param code=8
.param rise=2n
* 190 us from code 8 up, as the trip testbench, and longer below code 8,
* since the copy's output resistance and so the lag at X grow as 1/code
.param ramp={190u*max(1, 8/code)}
.param low={0.9*4u*code}
.param high={1.1*4u*code}
vvdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 5u 0 {5u+rise} {vdd})
vload load_src 0 0
vtrimi5 trimi5_src 0 0
vtrimi4 trimi4_src 0 0
vtrimi3 trimi3_src 0 0
vtrimi2 trimi2_src 0 0
vtrimi1 trimi1_src 0 0
vtrimi0 trimi0_src 0 0
vcode4 code4_src 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode3 code3_src 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode2 code2_src 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode1 code1_src 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode0 code0_src 0 {vdd*(code - 2*floor(code/2))}
vtest test_src 0 pwl(0 0 62u 0 {62u+rise} {vdd})
vblank blank_src 0 pwl(0 0 75u 0 {75u+rise} {vdd} 85u {vdd} {85u+rise} 0)
vdomain_current domain_current 0 pwl(0 0 75u 0 76u {low} 95u {low} {95u+ramp} {high})
.tran 0.1u {95u+ramp} 0 0.5u

.control
save v(vdd) v(pass_fail) v(cal_done) v(trim_o5) v(trim_o4) v(trim_o3) v(trim_o2) v(trim_o1) v(trim_o0) v(domain_current)
run
meas tran supply find v(vdd) at=60u
let half = supply/2
let ramp_stop = time[length(time) - 1]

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
meas tran crossing when v(pass_fail)=$&half rise=1 td=96u
if (crossing gt 96u) and (crossing lt ramp_stop)
  meas tran trip_a find v(domain_current) at=$&crossing
  let trip_ua = trip_a*1e6
  print trip_ua
else
  echo "error: no trip between 0.9 and 1.1 of the threshold"
end
.endc
