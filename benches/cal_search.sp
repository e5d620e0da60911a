* Hemtrip calibration search: cycles to CAL_DONE and the searched trim code

.include sensor_fixture.spice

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
vtest test_src 0 0
vblank blank_src 0 0
vdomain_current domain_current 0 48u

.control
save v(vdd) v(cal_done) v(trim_o5) v(trim_o4) v(trim_o3) v(trim_o2) v(trim_o1) v(trim_o0)
tran 0.1u 66u 0 0.5u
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
print searched
.endc
