* Hemtrip calibration scan: the comparator at each loaded trim code

.include sensor_fixture.spice

* The search runs as in cal_search.sp, then RST_N pulses with TRIM_LOAD high,
* so the logic loads TRIM_I in calibration and the comparator sees the
* calibration source against each code as it did the search's.
.param rise=2n
vvdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 5u 0 {5u+rise} {vdd} 66u {vdd} {66u+rise} 0 68u 0 {68u+rise} {vdd})
vload load_src 0 pwl(0 0 65u 0 {65u+rise} {vdd})
@TRIM_SOURCES@
vcode4 code4_src 0 0
vcode3 code3_src 0 {vdd}
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0
vtest test_src 0 0
vblank blank_src 0 0
vdomain_current domain_current 0 48u

* The first codes' steps are quiet windows, with the logic's outputs held
@QUIET@

.control
save v(vdd) v(pass_fail)
tran 0.1u @STOP@ 0 0.5u
meas tran supply find v(vdd) at=4u
let half = supply/2

* PASS_FAIL high: the copy still wins at that code
let index = 0
while index lt @COUNT@
  let sample_time = @FIRST@ + @STEP@*index + @SAMPLE@
  meas tran level find v(pass_fail) at=$&sample_time
  let wins = level gt half
  echo "wins_$&index = $&wins"
  let index = index + 1
end
.endc
