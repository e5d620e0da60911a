* Hemtrip trip threshold at code 8, after calibration and at midscale trim

.include sensor_fixture.spice

* Relative tolerance of 5e-4, tighter than the fixture's. At 1e-3 a step that
* lands where the comparator's first stage starts to flip can leave a point
* that no later step converges from, and the run stops with 'timestep too
* small' at whichever node fails last (vgnd, reference_in). That stopped 5 of
* 20 runs with the schematic core at sf_cold, and a sample with the extracted
* core there once. It costs about 9 % more time points.
.option reltol=5e-4

* One transient holds both measurements, since the logic's co-simulation
* can't be started twice in one ngspice session and a mismatch sample lives
* only as long as the session. The search comes first, with TEST raised during
* it so that the logic arms as soon as the bias has settled, then RST_N pulses
* with TRIM_LOAD high and midscale on TRIM_I.
.param rise=2n
* Supply ramped in 2 us: with it held from the start, the operating point of
* one mismatch sample at ss_cold failed and the run stopped
vvdd vdd 0 pwl(0 0 2u {vdd})
vrst rst_src 0 pwl(0 0 5u 0 {5u+rise} {vdd} 286u {vdd} {286u+rise} 0 288u 0 {288u+rise} {vdd})
vload load_src 0 pwl(0 0 285u 0 {285u+rise} {vdd} 292u {vdd} {292u+rise} 0)
vtrimi5 trimi5_src 0 {vdd}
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
vblank blank_src 0 pwl(0 0 70u 0 {70u+rise} {vdd} 79u {vdd} {79u+rise} 0
+ 284u 0 {284u+rise} {vdd} 315u {vdd} {315u+rise} 0)

* Trimmed ramp 0.9 to 1.1 of 32 uA in 190 us (33.7 nA/us), untrimmed ramp 0.8
* to 1.2 in 200 us. The comparator's lag grows as the square root of the rate;
* halving the trimmed rate moved the trip at tt from -0.03 % to -0.20 %.
vdomain_current domain_current 0 pwl(0 0 70u 0 71u 28.8u 89u 28.8u 279u 35.2u 284u 35.2u 285u 0
+ 304u 0 305u 25.6u 325u 25.6u 525u 38.4u)

* Quiet windows, with the logic's outputs held: the bias wait after calibration
* until BLANK rises, sensing from each BLANK fall, and the bias wait of the reload
.param quiet_first_start=63 quiet_first_end=69 quiet_second_start=80 quiet_second_end=283
+ quiet_third_start=296 quiet_third_end=314 quiet_fourth_start=316

.control
save v(vdd) v(pass_fail) v(iref)
tran 0.1u 530u 0 0.5u
meas tran supply find v(vdd) at=60u
let half = supply/2
meas tran v_iref find v(iref) at=84u

let crossing = -1
meas tran crossing when v(pass_fail)=$&half rise=1 td=90u
if (crossing gt 90u) and (crossing lt 279u)
  let trip_ua = 28.8 + (35.2 - 28.8)*(crossing - 89u)/190u
  let error_pct = (trip_ua/32 - 1)*100
  print trip_ua
  print error_pct
else
  echo "error_pct = none"
end

let crossing_untrimmed = -1
meas tran crossing_untrimmed when v(pass_fail)=$&half rise=1 td=326u
if (crossing_untrimmed gt 326u) and (crossing_untrimmed lt 525u)
  let untrimmed_ua = 25.6 + (38.4 - 25.6)*(crossing_untrimmed - 325u)/200u
  let untrimmed_error_pct = (untrimmed_ua/32 - 1)*100
  print untrimmed_ua
  print untrimmed_error_pct
else
  echo "untrimmed_error_pct = none"
end
print v_iref
.endc
