* footer drop at 10 mA in normal mode, turn-on and turn-off times with the guard,
* the middle node at the footer's edges
vvdd vdd 0 {vdd}
vdomain vddd 0 {vdd}
* domain current collapses within 50 mV of its supply while the footer is open
bdomain vddd vgnd i = {domain} * min(1, max(0, (v(vddd) - v(vgnd)) / 50m))
.param domain=10m
cdomain vgnd 0 200p

* FOOT_ON and ISO_ON levels before, between and after two edges
.param foot0={vdd} foot1={vdd} foot2={vdd} iso0=0 iso1=0 edge1=300n edge2=2.3u
vfoot foot_src 0 pwl(0 {foot0} {edge1} {foot0} {edge1+2n} {foot1} {edge2} {foot1} {edge2+2n} {foot2})
rfoot foot_src foot_on 1k
viso iso_src 0 pwl(0 {iso0} {edge1} {iso0} {edge1+2n} {iso1})
riso iso_src iso_on 1k
vcal cal_src 0 0
rcal cal_src cal_on 1k

X1 vdd 0 vgnd sns foot_on iso_on cal_on vbp vbn hemtrip_switch
* sense diode stand-in
.include sense_diode.spice
xsense sns 0 sense_diode

* Bias on its own supply, off in normal mode
.include reference_sink.spice
vbias bias_vdd 0 {vdd}
ven en_src 0 0
ren en_src en 1k
xbias bias_vdd vss iref en vbp vcasp vbn vcasn hemtrip_bias
vvss vss 0 0

.control
save v(vgnd) v(foot_on) v(x1.foot_gate) v(x1.mid) v(vdd) i(vvdd)
* normal mode, bias off
tran 1n 300n
meas tran drop_v avg v(vgnd) from=250n to=300n
let drop = drop_v * 1e3
echo drop_mv = $&drop
* test mode, bias on: the footer opens on a 48 uA domain with the isolating switch on
* and closes 2 us later
let vsupply = v(vdd)[0]
set supply = $&vsupply
alter ven dc = $supply
alterparam domain=48u
alterparam foot1=0
alterparam iso0=$supply
alterparam iso1=$supply
reset
tran 1n 2.6u
let vhalf = 0.5 * $supply
let vlow = 0.1 * $supply
let vhigh = 0.9 * $supply
meas tran toff_s trig v(foot_on) val=$&vhalf fall=1 targ v(x1.foot_gate) val=$&vlow fall=1
meas tran ton_s trig v(foot_on) val=$&vhalf rise=1 targ v(x1.foot_gate) val=$&vhigh rise=1
let ton = ton_s * 1e9
let toff = toff_s * 1e9
echo ton_ns = $&ton
echo toff_ns = $&toff
meas tran idd_peak min i(vvdd) from=2.3u to=2.4u
let supply_peak = -idd_peak * 1e3
echo closing_supply_peak_ma = $&supply_peak
meas tran mid_open min v(x1.mid) from=300n to=500n
meas tran mid_close max v(x1.mid) from=2.3u to=2.6u
let open_under = -mid_open * 1e3
let close_peak = mid_close * 1e3
echo mid_opening_below_vss_mv = $&open_under
echo mid_closing_peak_mv = $&close_peak
.endc
.end
