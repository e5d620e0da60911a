* Hemtrip core, copy ratio before trim at the comparator's trip

* 32 uA into SNS, as the calibration source gives, so the copy carries 1 uA.
* X follows a slow ramp, and the copy is read where CMP switches.
vvdd vdd 0 {vdd}
vvss vss 0 0
isense 0 sns 32u

* VCASN as hemtrip_dac makes it at code 8, 1 uA into a replica of the copy's
* cascode over one sense unit
ivcasn vdd vcasn 1u
xnc vcasn vcasn rep vss sg13_lv_nmos w=16u l=1u ng=2
xnrb rep rep repm vss sg13_lv_nmos w=16u l=2u ng=1
xnra repm rep vss vss sg13_lv_nmos w=8u l=4u ng=1

* VBN from the bias block's NMOS unit diode at 125 nA
ibn vdd vbn 125n
xbn vbn vbn vss vss sg13_lv_nmos w=1u l=4u ng=1

* VBP is unused in the core
rvbp vbp vdd 1meg
ven en_src 0 {vdd}
ren en_src en 1k

* 0.4 V to 0.9 V in 100 us moves 25 fF by 0.1 pA
vx x 0 pwl(0 0.4 20u 0.4 120u 0.9)

xcore vdd vss sns x vcasn vbp vbn en cmp hemtrip_core
ccmp cmp 0 20f

.control
save v(vdd) v(cmp) v(x) i(vx) v(sns)
tran 0.1u 125u 0 0.2u
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran v_sns find v(sns) at=19u

let crossing = -1
meas tran crossing when v(cmp)=$&half cross=1 td=20u
if (crossing gt 20u) and (crossing lt 120u)
  meas tran x_trip_v find v(x) at=$&crossing
  meas tran copy_a find i(vx) at=$&crossing
  let copy_ua = -copy_a*1e6
  let ratio_error_pct = (copy_ua - 1)*100
  print v_sns
  print x_trip_v
  print copy_ua
  print ratio_error_pct
else
  echo "ratio_error_pct = none"
end
.endc
