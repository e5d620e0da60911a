* VGND while FOOT_ON rises and ISO_ON falls together, as when TEST or RST_N falls
* while sensing
vvdd vdd 0 {vdd}
vdomain vddd 0 {vdd}
* domain current collapses within 50 mV of its supply while the footer is open
bdomain vddd vgnd i = 186u * min(1, max(0, (v(vddd) - v(vgnd)) / 50m))
cdomain vgnd 0 200p

* sensing, then both edges at 200 ns
vfoot foot_src 0 pwl(0 0 200n 0 202n {vdd})
rfoot foot_src foot_on 1k
viso iso_src 0 pwl(0 {vdd} 200n {vdd} 202n 0)
riso iso_src iso_on 1k
vcal cal_src 0 0
rcal cal_src cal_on 1k

X1 vdd 0 vgnd sns foot_on iso_on cal_on vbp vbn hemtrip_switch
* sense diode stand-in
.include sense_diode.spice
xsense sns 0 sense_diode

* Bias on its own supply
.include reference_sink.spice
vbias bias_vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
xbias bias_vdd vss iref en vbp vcasp vbn vcasn hemtrip_bias
vvss vss 0 0

.control
save v(vgnd)
tran 1n 400n
meas tran vgnd_sensing avg v(vgnd) from=150n to=200n
meas tran vgnd_peak max v(vgnd) from=200n to=400n
let edge_rise = (vgnd_peak - vgnd_sensing) * 1e3
echo edge_rise_mv = $&edge_rise
.endc
.end
