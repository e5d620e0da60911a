* Hemtrip bias block: supply current, line settling after EN, current while off

.include reference_sink.spice

.param rise=2n
vvdd vdd 0 {vdd}
vvss vss 0 0
vbias bias_vdd 0 {vdd}

* EN alone from 20 us (test mode), EN and CAL_ON together from 80 us (calibration)
ven en_src 0 pwl(0 0 20u 0 {20u+rise} {vdd} 60u {vdd} {60u+rise} 0 80u 0 {80u+rise} {vdd})
vcal cal_src 0 pwl(0 0 80u 0 {80u+rise} {vdd})
ren en_src en 1k
rcal cal_src cal_on 1k

* Code 1 in test mode and code 8 in calibration, changed at 70 us with the bias off
vcode0 code0 0 pwl(0 {vdd} 70u {vdd} {70u+rise} 0)
vcode3 code3 0 pwl(0 0 70u 0 {70u+rise} {vdd})

* Loads: calibration source, DAC at midscale trim, sense mirror, comparator
xbias bias_vdd vss iref en vbp vcasp vbn vcasn hemtrip_bias
xcalsrc vdd sns vbp vcasp cal_on vss hemtrip_calsrc
xdac vdd vss x vbp vcasp vbn vss vss vss vss vss vdd code0 vss vss code3 vss vcasn en hemtrip_dac
xcore vdd vss sns x vcasn vbp vbn en cmp hemtrip_core
ccmp cmp 0 20f
* Hold X, or the comparator flips at some moment in calibration, as X balances
* the copy against the threshold, and its kick on VBN and VCASP reads as settling.
vx x 0 {vdd/2}

* A unit on VBP and on VBN with mismatch off, so a mismatch run shows the lines' own spread
XUNITP unit_p vbp vdd vdd sg13_lv_pmos w=1u l=4u ng=1 mm_ok=0
vunitp unit_p 0 {vdd-0.3}
XUNITN unit_n vbn vss vss sg13_lv_nmos w=1u l=4u ng=1 mm_ok=0
vunitn unit_n 0 0.5

.control
save i(vbias) i(vunitp) i(vunitn) v(vbp) v(vcasp) v(vbn) v(vcasn)
tran 0.05u 120u 0 0.1u

* Supply current, off and on
meas tran off_current avg i(vbias) from=10u to=20u
meas tran on_current avg i(vbias) from=50u to=60u
let off_na = -1e9*off_current
let supply_ua = -1e6*on_current
print off_na
print supply_ua

* Lines at rest in test mode, VCASN at code 1
meas tran vbp_v find v(vbp) at=59u
meas tran vcasp_v find v(vcasp) at=59u
meas tran vbn_v find v(vbn) at=59u
meas tran vcasn_v find v(vcasn) at=59u
print vbp_v
print vcasp_v
print vbn_v
print vcasn_v
meas tran unit_p_current avg i(vunitp) from=50u to=60u
meas tran unit_n_current avg i(vunitn) from=50u to=60u
let vbp_unit_na = 1e9*unit_p_current
let vbn_unit_na = -1e9*unit_n_current
print vbp_unit_na
print vbn_unit_na

* Settling to 0.2 mV on VBP (0.25 % of a unit's current), 1 mV on VBN, 2 mV on
* the cascode lines, after EN alone and after EN with CAL_ON
meas tran vbp_cal find v(vbp) at=119u
meas tran vcasp_cal find v(vcasp) at=119u
meas tran vbn_cal find v(vbn) at=119u
meas tran vcasn_cal find v(vcasn) at=119u
let vbp_error = abs(v(vbp) - vbp_v)
let vcasp_error = abs(v(vcasp) - vcasp_v)
let vbn_error = abs(v(vbn) - vbn_v)
let vcasn_error = abs(v(vcasn) - vcasn_v)
meas tran vbp_settled when vbp_error=0.2m cross=last from=20u to=59u
meas tran vcasp_settled when vcasp_error=2m cross=last from=20u to=59u
meas tran vbn_settled when vbn_error=1m cross=last from=20u to=59u
meas tran vcasn_settled when vcasn_error=2m cross=last from=20u to=59u
let settled = vbp_settled
if vcasp_settled gt settled
  let settled = vcasp_settled
end
if vbn_settled gt settled
  let settled = vbn_settled
end
if vcasn_settled gt settled
  let settled = vcasn_settled
end
let test_settle_us = 1e6*(settled - 20u)
let vbp_error = abs(v(vbp) - vbp_cal)
let vcasp_error = abs(v(vcasp) - vcasp_cal)
let vbn_error = abs(v(vbn) - vbn_cal)
let vcasn_error = abs(v(vcasn) - vcasn_cal)
meas tran vbp_cal_settled when vbp_error=0.2m cross=last from=80u to=119u
meas tran vcasp_cal_settled when vcasp_error=2m cross=last from=80u to=119u
meas tran vbn_cal_settled when vbn_error=1m cross=last from=80u to=119u
meas tran vcasn_cal_settled when vcasn_error=2m cross=last from=80u to=119u
let settled = vbp_cal_settled
if vcasp_cal_settled gt settled
  let settled = vcasp_cal_settled
end
if vbn_cal_settled gt settled
  let settled = vbn_cal_settled
end
if vcasn_cal_settled gt settled
  let settled = vcasn_cal_settled
end
let calibration_settle_us = 1e6*(settled - 80u)
print test_settle_us
print calibration_settle_us
.endc
