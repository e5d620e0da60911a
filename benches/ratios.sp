* Hemtrip ratios behind the code-8 threshold, for their drift with temperature

vvdd vdd 0 {vdd}
vvss vss 0 0
.include reference_sink.spice
ven en 0 {vdd}
xbias vdd 0 iref en vbp vcasp vbn vcasn hemtrip_bias

* Calibration source into the sense diode, copy into X at the comparator's trip
xcalsrc vdd source_out vbp vcasp en 0 hemtrip_calsrc
vsource source_out sns 0
xcore vdd 0 sns x_copy vcasn vbp vbn en cmp hemtrip_core
vcopy x_copy 0 0.65

* Threshold at code 8 and midscale trim into its own X
xdac vdd 0 x_dac vbp vcasp vbn 0 0 0 0 0 en 0 0 0 en 0 vcasn hemtrip_dac
vdac vdd_x x_dac 0
vx vdd_x 0 0.65

.control
* No latch or memory in these blocks, so operating points serve
op
let source_ratio = i(vsource)/32u
let mirror_ratio = -32*i(vcopy)/i(vsource)
let dac_ratio = i(vx)/1u
let threshold_ratio = dac_ratio/(-i(vcopy)/1u)
print v(sns) v(vcasn) source_ratio mirror_ratio dac_ratio threshold_ratio
.endc
.end
