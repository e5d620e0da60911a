* footer drop at 10 mA in normal mode, turn-on and turn-off times
vvdd vdd 0 {vdd}
vdomain vddd 0 {vdd}
* domain current collapses within 50 mV of its supply while the footer is open
bdomain vddd vgnd i = 10m * min(1, max(0, (v(vddd) - v(vgnd)) / 50m))
cdomain vgnd 0 200p

* FOOT_ON high, low from 300 ns, high again from 600 ns
vfoot foot_src 0 pwl(0 {vdd} 300n {vdd} 302n 0 600n 0 602n {vdd})
rfoot foot_src foot_on 1k
viso iso_src 0 0
riso iso_src iso_on 1k
vcal cal_src 0 0
rcal cal_src cal_on 1k

X1 vdd 0 vgnd sns foot_on iso_on cal_on vbp vbn hemtrip_switch
* sense diode stand-in, 0.42 V at 186 uA, ss_cold
XMLOAD sns sns 0 0 sg13_lv_nmos w=44u l=1u ng=4

.control
save v(vgnd) v(foot_on) v(x1.foot_gate) v(vdd)
tran 0.1n 900n
let vhalf = 0.5 * v(vdd)[0]
let vlow = 0.1 * v(vdd)[0]
let vhigh = 0.9 * v(vdd)[0]
meas tran drop_v avg v(vgnd) from=250n to=300n
meas tran toff_s trig v(foot_on) val=$&vhalf fall=1 targ v(x1.foot_gate) val=$&vlow fall=1
meas tran ton_s trig v(foot_on) val=$&vhalf rise=1 targ v(x1.foot_gate) val=$&vhigh rise=1
let drop = drop_v * 1e3
let ton = ton_s * 1e9
let toff = toff_s * 1e9
echo drop_mv = $&drop
echo ton_ns = $&ton
echo toff_ns = $&toff
.endc
.end
