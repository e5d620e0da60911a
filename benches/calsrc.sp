* Hemtrip calibration source against 64 x IREF at the sense diode's voltage, and its off-leakage

.include reference_sink.spice

.param rise=2n
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en 0 {vdd}
vpin pin iref 0
xbias vdd vss pin en vbp vcasp vbn vcasn hemtrip_bias
vgate vbp calsrc_gate 0
xcalsrc vdd sns_out calsrc_gate vcasp cal_on vss hemtrip_calsrc
vprobe sns_out sns 0
xcore vdd vss sns x vcasn vbp vbn en cmp hemtrip_core
vx x 0 {vdd/2}
* DAC at code 8 and midscale trim for VCASN, its threshold into its own X
xdac vdd vss dac_x vbp vcasp vbn vss vss vss vss vss vdd vss vss vss vdd vss vcasn en hemtrip_dac
vdac_x dac_x 0 {vdd/2}

* Off with 32 uA of domain current in the diode, then on alone from 20 us
vcal cal_src 0 pwl(0 0 20u 0 {20u+rise} {vdd})
rcal cal_src cal_on 1k
isense 0 sns pwl(0 32u 20u 32u 20.1u 0)

.control
save i(vprobe) i(vpin) i(vgate) v(sns) v(vdd) v(xbias.vbpd)
tran 0.05u 50u 0 0.1u
meas tran off_current avg i(vprobe) from=15u to=20u
meas tran on_current avg i(vprobe) from=45u to=50u
meas tran reference_current avg i(vpin) from=45u to=50u
meas tran sns_v avg v(sns) from=45u to=50u
meas tran gate_current avg i(vgate) from=45u to=50u
meas tran gate_off_current avg i(vgate) from=15u to=20u
let off_na = 1e9*off_current
let calsrc_ua = 1e6*on_current
let iref_na = 1e9*reference_current
let error_pct = 100*(on_current/(64*reference_current) - 1)
let gate_na = -1e9*gate_current
let vbp_off_na = -1e9*gate_off_current
let ratio_error_pct = 100*(on_current/(64*(reference_current + gate_current)) - 1)
print calsrc_ua
print iref_na
print sns_v
print error_pct
print gate_na
print ratio_error_pct
meas tran vbpd_v avg v(xbias.vbpd) from=45u to=50u
meas tran supply_v avg v(vdd) from=45u to=50u
let mirror_vds = supply_v - vbpd_v
print mirror_vds
print off_na
print vbp_off_na
.endc
