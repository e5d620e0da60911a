* open footer current from VGND, MF2 leakage from VDD, isolating switch off-leakage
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

X1 vdd 0 vgnd sns_port foot_on iso_on hemtrip_switch
* sense diode stand-in, 0.42 V at 186 uA, ss_cold
XMLOAD sns sns 0 0 sg13_lv_nmos w=44u l=1u ng=4

.control
save i(vvgnd) i(vvdd) i(vprobe) v(vdd)
* VGND and SNS at VDD
tran 1n 2u
meas tran ivgnd avg i(vvgnd) from=1.5u to=2u
let footer = -ivgnd * 1e9
echo footer_na = $&footer
* VGND and SNS at V_SNS
alter vvgnd dc=0.3
alter vsns dc=0.3
tran 1n 2u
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
tran 1n 2u
meas tran iprobe avg i(vprobe) from=1.5u to=2u
let iso_off = iprobe * 1e9
echo iso_off_na = $&iso_off
.endc
.end
