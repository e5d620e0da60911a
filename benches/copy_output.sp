* Hemtrip copy output resistance at 1 uA against the bias block's VCASN
* Inner nets are probed by their extracted names (xcomparator_ref).

.include reference_sink.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
xbias vdd vss iref en vbp vcasp vbn vcasn hemtrip_bias
xcore vdd vss sns x vcasn vbp vbn en cmp hemtrip_core
ccmp cmp 0 20f

* 32 uA into the sense diode for 1 uA of copy, then 192 uA for 6 uA
isense 0 sns 32u
vx x 0 0.7

.control
save v(vcasn) v(xcore.xcomparator_ref) v(xcore.xmirror_copy) i(vx)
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

* X held at the trip voltage found above
set trip_level = $&ref_v
alter isense dc = 192u
dc vx 0.3 1.0 0.005
meas dc copy_6u_v find v(xcore.xmirror_copy) at=$trip_level
print copy_6u_v
.endc
