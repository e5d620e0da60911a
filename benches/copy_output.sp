* Hemtrip copy output resistance at 1 uA against the DAC's VCASN
* Inner nets are probed by their extracted names (xcomparator_ref).

.include reference_sink.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
xbias vdd vss iref en vbp vcasp vbn vcasn hemtrip_bias
xcore vdd vss sns x vcasn vbp vbn en cmp hemtrip_core
ccmp cmp 0 20f

* DAC at code 8 and midscale trim for VCASN, its threshold into its own X
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdac vdd vss dac_x vbp vcasp vbn vss vss vss vss vss vdd code0 code1 code2 code3 code4 vcasn en hemtrip_dac
vdac_x dac_x 0 {vdd/2}

* 32 uA into the sense diode for 1 uA of copy at code 8, then 192 uA for 6 uA at code 31
isense 0 sns 32u
vx x 0 dc 0.7 pwl(0 0.7)

.control
save v(vdd) v(vcasn) v(xcore.xcomparator_ref) v(xcore.xmirror_copy) i(vx)
dc vx 0.3 1.0 0.005
let copy_current = -i(vx)
let conductance = deriv(copy_current)
meas dc vcasn_v find v(vcasn) at=0.7
meas dc ref_v find v(xcore.xcomparator_ref) at=0.7
meas dc copy_conductance find conductance at=$&ref_v
meas dc copy_current_at_ref find copy_current at=$&ref_v
meas dc copy_1u_v find v(xcore.xmirror_copy) at=$&ref_v
let rout_mohm = 1e-6/copy_conductance
let copy_1u_ua = 1e6*copy_current_at_ref
print vcasn_v
print ref_v
print rout_mohm
print copy_1u_ua
print copy_1u_v

* X held at the trip voltage found above, code 31
set trip_level = $&ref_v
let x_low_now = copy_1u_v + 0.05
set x_low_level = $&x_low_now
let supply = v(vdd)[0]
alter isense dc = 192u
alter vcode4 dc = $&supply
alter vcode2 dc = $&supply
alter vcode1 dc = $&supply
alter vcode0 dc = $&supply
dc vx 0.3 1.0 0.005
meas dc copy_6u_v find v(xcore.xmirror_copy) at=$trip_level
print copy_6u_v

* VCASN under a step of X at code 8, as at a decision: X falls from the trip
* voltage to 50 mV above the copy's drain in 50 ns at 5 us, and rises back at 15 us
alter isense dc = 32u
alter vcode4 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
alter @vx[pwl] = [ 0 $trip_level 5u $trip_level 5.05u $x_low_level 15u $x_low_level 15.05u $trip_level ]
tran 0.01u 25u 0 0.02u
meas tran vcasn_before find v(vcasn) at=4.9u
meas tran vcasn_low min v(vcasn) from=5u to=15u
meas tran vcasn_high max v(vcasn) from=15u to=25u
let vcasn_error = abs(v(vcasn) - vcasn_before)
meas tran fall_recovered when vcasn_error=2m cross=last from=5u to=15u
meas tran rise_recovered when vcasn_error=2m cross=last from=15u to=25u
let x_fall_dip_mv = 1e3*(vcasn_before - vcasn_low)
let x_rise_kick_mv = 1e3*(vcasn_high - vcasn_before)
let x_fall_recovery_us = 1e6*(fall_recovered - 5u)
let x_rise_recovery_us = 1e6*(rise_recovered - 15u)
print x_fall_dip_mv x_fall_recovery_us x_rise_kick_mv x_rise_recovery_us
.endc
