* open footer current from VGND, switch supply while sensing, isolating switch off-leakage,
* analog part in normal mode

.include ../cells/hemtrip_analog.spice
vvdd vdd 0 {vdd}
vdomain vddd 0 {vdd}
* domain idle, VGND held by its own source
idomain vddd vgnd 0
cdomain vgnd 0 200p
vvgnd vgnd 0 {vdd}
* SNS held at VGND so the isolating switch carries nothing
vsns sns 0 {vdd}
vprobe sns sns_port 0

* sensing, FOOT_ON low and ISO_ON high, bias on
vfoot foot_src 0 0
rfoot foot_src foot_on 1k
viso iso_src 0 {vdd}
riso iso_src iso_on 1k
vcal cal_src 0 0
rcal cal_src cal_on 1k

X1 vdd 0 vgnd sns_port foot_on iso_on cal_on vbp vbn hemtrip_switch

* Bias for the switch on its own supply, so vvdd carries the switch alone
.subckt reference_pin iref vss
.include reference_sink.spice
.ends reference_pin
vbias bias_vdd 0 {vdd}
vbias_en bias_en_src 0 {vdd}
rbias_en bias_en_src bias_en 1k
xreference bias_iref 0 reference_pin
xbias bias_vdd 0 bias_iref bias_en vbp bias_vcasp vbn bias_vcasn hemtrip_bias

* Sense diode stand-in at the thresholds of codes 1, 8 and 31
.include sense_diode.spice
icode1 0 sense1 4u
xsense1 sense1 0 sense_diode
icode8 0 sense8 32u
xsense8 sense8 0 sense_diode
icode31 0 sense31 124u
xsense31 sense31 0 sense_diode

* Analog part in normal mode on its own supply: footer on, switch, calibration
* source and bias off, code 8, midscale trim, VGND held at 0 with the domain idle
vanalog analog_vdd 0 {vdd}
vvss vss 0 0
vanalog_vgnd analog_vgnd 0 0
.include reference_sink.spice
vnormal_high normal_high 0 {vdd}
vnormal_low normal_low 0 0
rfoot_on normal_high analog_foot_on 1k
riso_on normal_low analog_iso_on 1k
rcal_on normal_low analog_cal_on 1k
ren normal_low analog_en 1k
rcode4 normal_low analog_code4 1k
rcode3 normal_high analog_code3 1k
rcode2 normal_low analog_code2 1k
rcode1 normal_low analog_code1 1k
rcode0 normal_low analog_code0 1k
rtrim5 normal_high analog_trim5 1k
rtrim4 normal_low analog_trim4 1k
rtrim3 normal_low analog_trim3 1k
rtrim2 normal_low analog_trim2 1k
rtrim1 normal_low analog_trim1 1k
rtrim0 normal_low analog_trim0 1k
xanalog analog_vdd vss analog_vgnd iref analog_cmp analog_foot_on analog_iso_on analog_cal_on analog_en
+ analog_code4 analog_code3 analog_code2 analog_code1 analog_code0
+ analog_trim5 analog_trim4 analog_trim3 analog_trim2 analog_trim1 analog_trim0 hemtrip_analog
canalog_cmp analog_cmp 0 20f

.control
save i(vvgnd) i(vvdd) i(vprobe) v(vdd) i(vanalog) v(sense1) v(sense8) v(sense31)
* VGND and SNS at VDD
tran 10n 2u
meas tran ivgnd avg i(vvgnd) from=1.5u to=2u
meas tran ianalog avg i(vanalog) from=1.5u to=2u
meas tran vsense1 avg v(sense1) from=1.5u to=2u
meas tran vsense8 avg v(sense8) from=1.5u to=2u
meas tran vsense31 avg v(sense31) from=1.5u to=2u
let footer = -ivgnd * 1e9
echo footer_na = $&footer
let normal_analog = -ianalog * 1e9
echo normal_analog_na = $&normal_analog
echo vsns_code1_v = $&vsense1
echo vsns_code8_v = $&vsense8
echo vsns_code31_v = $&vsense31
set vsns1 = $&vsense1
set vsns8 = $&vsense8
set vsns31 = $&vsense31
* VGND and SNS at V_SNS of each code, positive when drawn from VGND
alter vvgnd dc = $vsns1
alter vsns dc = $vsns1
tran 10n 2u
meas tran ivgnd1 avg i(vvgnd) from=1.5u to=2u
let sensing1 = -ivgnd1 * 1e9
echo sensing_code1_na = $&sensing1
set worst = $&sensing1
alter vvgnd dc = $vsns31
alter vsns dc = $vsns31
tran 10n 2u
meas tran ivgnd31 avg i(vvgnd) from=1.5u to=2u
let sensing31 = -ivgnd31 * 1e9
echo sensing_code31_na = $&sensing31
let previous = $worst
if abs(sensing31) > abs(previous)
  set worst = $&sensing31
end
alter vvgnd dc = $vsns8
alter vsns dc = $vsns8
tran 10n 2u
meas tran ivgnd8 avg i(vvgnd) from=1.5u to=2u
meas tran ivdd avg i(vvdd) from=1.5u to=2u
meas tran isns avg i(vprobe) from=1.5u to=2u
let sensing8 = -ivgnd8 * 1e9
echo sensing_code8_na = $&sensing8
let previous = $worst
if abs(sensing8) > abs(previous)
  set worst = $&sensing8
end
echo sensing_na = $worst
* the switch's supply at code 8, MF2's leakage through the guard and the
* isolating switch's gate current
let mf2 = -ivdd * 1e9
echo mf2_vdd_na = $&mf2
let sns = isns * 1e9
echo sns_na = $&sns
* calibration, footer on, switch off, VGND at 0 and SNS at 0.4 V
alter vvgnd dc=0
alter vsns dc=0.4
let supply = v(vdd)[0]
alter vfoot dc = supply
alter viso dc=0
alter vcal dc = supply
tran 10n 2u
meas tran iprobe avg i(vprobe) from=1.5u to=2u
let iso_off = iprobe * 1e9
echo iso_off_na = $&iso_off
.endc
.end
