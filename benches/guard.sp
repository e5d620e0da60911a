* middle node guard: loop gain and phase margin, residual V_DS of MF1 and the guard's
* supply at the V_SNS of codes 1, 8 and 31, MID through the footer's opening
vvdd vdd 0 {vdd}
vvgnd vgnd 0 0
vsns sns 0 0

* sensing, FOOT_ON low and ISO_ON high
vfoot foot_src 0 0
rfoot foot_src foot_on 1k
viso iso_src 0 {vdd}
riso iso_src iso_on 1k
vcal cal_src 0 0
rcal cal_src cal_on 1k
X1 vdd 0 vgnd sns foot_on iso_on cal_on vbp vbn hemtrip_switch

* A second switch opens its footer at 500 ns on a 48 uA domain with 200 pF
vdomain vddd 0 {vdd}
bdomain vddd opening_vgnd i = 48u * min(1, max(0, (v(vddd) - v(opening_vgnd)) / 50m))
cdomain opening_vgnd 0 200p
vopening opening_src 0 pwl(0 {vdd} 500n {vdd} 502n 0)
ropening opening_src opening_foot_on 1k
.include sense_diode.spice
X2 vdd 0 opening_vgnd opening_sns opening_foot_on iso_on cal_on vbp vbn hemtrip_switch
xsense opening_sns 0 sense_diode

* Loop opening: RSENSE taken to 1e15 ohm and the sense line driven at MID's closed-loop level
vopen open 0 0 ac 1
ropen open x1.mid_sense 1e15

* Bias on its own supply
.include reference_sink.spice
vbias bias_vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xbias bias_vdd vss iref en vbp vcasp vbn vcasn hemtrip_bias
vvss vss 0 0

* Sense diode stand-ins, at the thresholds of codes 1, 8 and 31
icode1 0 sense1 4u
xsense1 sense1 0 sense_diode
icode8 0 sense8 32u
xsense8 sense8 0 sense_diode
icode31 0 sense31 124u
xsense31 sense31 0 sense_diode

.control
op
set vsns1 = $&v(sense1)
set vsns8 = $&v(sense8)
set vsns31 = $&v(sense31)
set margin = 180
set worst = 0
foreach code 1 8 31
  if $code = 1
    set level = $vsns1
  end
  if $code = 8
    set level = $vsns8
  end
  if $code = 31
    set level = $vsns31
  end
  alter vvgnd dc = $level
  alter vsns dc = $level
  alter ropen 1e15
  alter r.x1.rsense 1
  op
  let vds = (v(vgnd) - v(x1.mid)) * 1e3
  let guard = (@n.x1.xgts.nsg13_lv_pmos[ids] + @n.x1.xgfss.nsg13_lv_pmos[ids]) * 1e9
  echo vds_code{$code}_mv = $&vds
  echo guard_code{$code}_na = $&guard
  let previous = $worst
  if abs(vds) > abs(previous)
    set worst = $&vds
  end
  set closed = $&v(x1.mid)
  alter vopen dc = $closed
  alter ropen 1e-3
  alter r.x1.rsense 1e15
  ac dec 20 1k 1g
  let loop = -v(x1.mid) / v(x1.mid_sense)
  let loop_db = db(loop)
  let loop_deg = 180 * cph(loop) / pi
  meas ac crossing when loop_db=0
  meas ac crossing_deg find loop_deg at=crossing
  meas ac gain_db find loop_db at=1k
  let pm = 180 + crossing_deg
  let crossing_khz = crossing / 1e3
  echo pm_code{$code}_deg = $&pm
  echo crossing_code{$code}_khz = $&crossing_khz
  echo loop_gain_code{$code}_db = $&gain_db
  let previous = $margin
  if pm < previous
    set margin = $&pm
  end
end
echo phase_margin_deg = $margin
echo residual_vds_mv = $worst
* the footer's opening
alter r.x1.rsense 1
alter ropen 1e15
save v(opening_vgnd) v(x2.mid)
tran 5n 6u
let opening_vds = v(opening_vgnd) - v(x2.mid)
meas tran vgnd_end find v(opening_vgnd) at=6u
meas tran vds_end find opening_vds at=6u
let vgnd_charged = 0.9 * vgnd_end
meas tran charged when v(opening_vgnd)=vgnd_charged rise=1
meas tran vds_charged find opening_vds when v(opening_vgnd)=vgnd_charged rise=1
meas tran followed when opening_vds=10m fall=last
let charge_us = (charged - 500n) * 1e6
let follow_us = (followed - 500n) * 1e6
let charged_mv = vds_charged * 1e3
let end_mv = vds_end * 1e3
echo charge_us = $&charge_us
echo vds_charged_mv = $&charged_mv
echo follow_us = $&follow_us
echo opening_vds_end_mv = $&end_mv
.endc
.end
