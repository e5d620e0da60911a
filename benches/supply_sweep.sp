* Hemtrip supply current against the threshold code, trim loaded at midscale, logic in Icarus

.include sensor_fixture.spice

.param rise=2n
vvdd vdd 0 {vdd}
vrst rst_src 0 pwl(0 0 2u 0 {2u+rise} {vdd})
vload load_src 0 pwl(0 {vdd} 10u {vdd} {10u+rise} 0)
vtrimi5 trimi5_src 0 {vdd}
vtrimi4 trimi4_src 0 0
vtrimi3 trimi3_src 0 0
vtrimi2 trimi2_src 0 0
vtrimi1 trimi1_src 0 0
vtrimi0 trimi0_src 0 0

* Sensing from 35 us
vtest test_src 0 pwl(0 0 14u 0 {14u+rise} {vdd})
vblank blank_src 0 pwl(0 0 30u 0 {30u+rise} {vdd} 35u {vdd} {35u+rise} 0)

* Codes 1, 2, 4, 8, 16, 24 and 31 for 20 us each from 40 us. A bit that rises
* does so 0.2 us after the one that falls, since a fall and a rise at the same
* instant while sensing left the falling bit high in the co-simulated logic.
vcode0 code0_src 0 pwl(0 0 40u 0 {40u+rise} {vdd} 60u {vdd} {60u+rise} 0 160u 0 {160u+rise} {vdd})
vcode1 code1_src 0 pwl(0 0 60.2u 0 {60.2u+rise} {vdd} 80u {vdd} {80u+rise} 0 160u 0 {160u+rise} {vdd})
vcode2 code2_src 0 pwl(0 0 80.2u 0 {80.2u+rise} {vdd} 100u {vdd} {100u+rise} 0 160u 0 {160u+rise} {vdd})
vcode3 code3_src 0 pwl(0 {vdd} 40u {vdd} {40u+rise} 0 100.2u 0 {100.2u+rise} {vdd} 120u {vdd} {120u+rise} 0
+ 140u 0 {140u+rise} {vdd})
vcode4 code4_src 0 pwl(0 0 120.2u 0 {120.2u+rise} {vdd})

* Half the threshold for 10 us, PASS_FAIL low, then 1.5 times, PASS_FAIL high.
* The DAC delivers its whole current only while the copy takes it, so the
* supply grows with the code only in the high state.
vdomain_current domain_current 0 pwl(0 0 35u 0 35.2u 2u 50u 2u 50.2u 6u 60u 6u 60.2u 4u 70u 4u 70.2u
+ 12u 80u 12u 80.2u 8u 90u 8u 90.2u 24u 100u 24u 100.2u 16u 110u 16u 110.2u 48u 120u 48u 120.2u 32u
+ 130u 32u 130.2u 96u 140u 96u 140.2u 48u 150u 48u 150.2u 144u 160u 144u 160.2u 62u 170u 62u 170.2u
+ 186u)

.control
save v(vdd) v(pass_fail) i(vvdd)
tran 0.1u 180u 0 0.5u
meas tran low_code1 avg i(vvdd) from=46u to=50u
meas tran high_code1 avg i(vvdd) from=56u to=60u
meas tran low_code2 avg i(vvdd) from=66u to=70u
meas tran high_code2 avg i(vvdd) from=76u to=80u
meas tran low_code4 avg i(vvdd) from=86u to=90u
meas tran high_code4 avg i(vvdd) from=96u to=100u
meas tran low_code8 avg i(vvdd) from=106u to=110u
meas tran high_code8 avg i(vvdd) from=116u to=120u
meas tran low_code16 avg i(vvdd) from=126u to=130u
meas tran high_code16 avg i(vvdd) from=136u to=140u
meas tran low_code24 avg i(vvdd) from=146u to=150u
meas tran high_code24 avg i(vvdd) from=156u to=160u
meas tran low_code31 avg i(vvdd) from=166u to=170u
meas tran high_code31 avg i(vvdd) from=176u to=180u

* Comparator state in every window, low at half and high at 1.5 times
meas tran supply find v(vdd) at=40u
let half = supply/2
let state_errors = 0
let start = 46u
while start lt 170u
  let stop = start + 4u
  meas tran pass_low_max max v(pass_fail) from=$&start to=$&stop
  let start = start + 10u
  let stop = start + 4u
  meas tran pass_high_min min v(pass_fail) from=$&start to=$&stop
  let state_errors = state_errors + (pass_low_max gt half) + (pass_high_min lt half)
  let start = start + 10u
end
let low_code1_ua = -1e6*low_code1
let high_code1_ua = -1e6*high_code1
let low_code2_ua = -1e6*low_code2
let high_code2_ua = -1e6*high_code2
let low_code4_ua = -1e6*low_code4
let high_code4_ua = -1e6*high_code4
let low_code8_ua = -1e6*low_code8
let high_code8_ua = -1e6*high_code8
let low_code16_ua = -1e6*low_code16
let high_code16_ua = -1e6*high_code16
let low_code24_ua = -1e6*low_code24
let high_code24_ua = -1e6*high_code24
let low_code31_ua = -1e6*low_code31
let high_code31_ua = -1e6*high_code31
print low_code1_ua
print high_code1_ua
print low_code2_ua
print high_code2_ua
print low_code4_ua
print high_code4_ua
print low_code8_ua
print high_code8_ua
print low_code16_ua
print high_code16_ua
print low_code24_ua
print high_code24_ua
print low_code31_ua
print high_code31_ua
print state_errors
.endc
