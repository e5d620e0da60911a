* open footer current from VGND, MF2 leakage from VDD, isolating switch off-leakage,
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

* sensing, FOOT_ON low and ISO_ON high
vfoot foot_src 0 0
rfoot foot_src foot_on 1k
viso iso_src 0 {vdd}
riso iso_src iso_on 1k
vcal cal_src 0 0
rcal cal_src cal_on 1k

X1 vdd 0 vgnd sns_port foot_on iso_on cal_on vbp vbn hemtrip_switch
* sense diode stand-in, 0.42 V at 186 uA, ss_cold
XMLOAD sns sns 0 0 sg13_lv_nmos w=44u l=1u ng=4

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
save i(vvgnd) i(vvdd) i(vprobe) v(vdd) i(vanalog)
* VGND and SNS at VDD
tran 10n 2u
meas tran ivgnd avg i(vvgnd) from=1.5u to=2u
meas tran ianalog avg i(vanalog) from=1.5u to=2u
let footer = -ivgnd * 1e9
echo footer_na = $&footer
let normal_analog = -ianalog * 1e9
echo normal_analog_na = $&normal_analog
* VGND and SNS at V_SNS
alter vvgnd dc=0.3
alter vsns dc=0.3
tran 10n 2u
meas tran ivgnd_sns avg i(vvgnd) from=1.5u to=2u
meas tran ivdd avg i(vvdd) from=1.5u to=2u
meas tran isns avg i(vprobe) from=1.5u to=2u
* both negative, the switch's gate current feeds VGND and SNS
let footer_sns = -ivgnd_sns * 1e9
let mf2 = -ivdd * 1e9
echo footer_sns_na = $&footer_sns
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
