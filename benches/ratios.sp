* Hemtrip ratios behind the code-8 threshold, for their drift with temperature,
* and the copy's ratio at the thresholds of other codes
* Inner nets are probed by their extracted names (xmirror_copy).

vvdd vdd 0 {vdd}
vvss vss 0 0
.include reference_sink.spice
ven en 0 {vdd}
xbias vdd 0 iref en vbp vcasp vbn vcasn hemtrip_bias

* Calibration source into the sense diode, copy into X at the comparator's trip
vcalon cal_on 0 {vdd}
xcalsrc vdd source_out vbp vcasp cal_on 0 hemtrip_calsrc
vsource source_out sns 0
xcore vdd 0 sns x_copy vcasn vbp vbn en cmp hemtrip_core
vcopy x_copy 0 0.65

* Domain through the isolating switch, footer on and domain idle in calibration
vfoot foot_on 0 {vdd}
viso iso_on 0 0
idomain 0 vgnd 0
xswitch vdd 0 vgnd switch_sns foot_on iso_on cal_on vbp vbn hemtrip_switch
vswitch switch_sns sns 0

* Threshold at code 8 and midscale trim into its own X
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xdac vdd 0 x_dac vbp vcasp vbn 0 0 0 0 0 en code0 code1 code2 code3 code4 vcasn en hemtrip_dac
vdac vdd_x x_dac 0
vx vdd_x 0 0.65

.control
* No latch or memory in these blocks, so operating points serve. Vectors
* that outlive an operating point live in the const plot.
op
let source_ratio = i(vsource)/32u
let mirror_ratio = -32*i(vcopy)/i(vsource)
let dac_ratio = i(vx)/1u
let threshold_ratio = dac_ratio/(-i(vcopy)/1u)
print v(sns) v(vcasn) source_ratio mirror_ratio dac_ratio threshold_ratio
let reference_now = v(xcore.xcomparator_ref)
let supply_now = v(vdd)
set reference_text = "$&reference_now"
set supply_text = "$&supply_now"
setplot const
let reference = $reference_text
let supply = $supply_text

* Sensing at each code's threshold, 4 uA x code from the domain, calibration
* source off, both X nodes at the comparator's reference
alter vcalon dc = 0
alter vfoot dc = 0
alter viso dc = $&supply
alter vcopy dc = $&reference
alter vx dc = $&reference
let codes = vector(7)
let codes[0] = 1
let codes[1] = 2
let codes[2] = 3
let codes[3] = 4
let codes[4] = 8
let codes[5] = 16
let codes[6] = 31
let errors = vector(7)
let senses = vector(7)
let cascodes = vector(7)
let drains = vector(7)
let index = 0
while index lt 7
  let code = codes[index]
  let bit = 0
  while bit lt 5
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  let domain = 4u*code
  alter idomain dc = $&domain
  op
  let error_now = 100*((i(vswitch) + i(vsource))/(-32*i(vcopy)) - 1)
  let sns_now = v(sns)
  let vcasn_now = v(vcasn)
  let drain_now = v(xcore.xmirror_copy) - v(sns)
  set error_text = "$&error_now"
  set sns_text = "$&sns_now"
  set vcasn_text = "$&vcasn_now"
  set drain_text = "$&drain_now"
  setplot const
  let errors[index] = $error_text
  let senses[index] = $sns_text
  let cascodes[index] = $vcasn_text
  let drains[index] = $drain_text
  let index = index + 1
end
let mirror_error_code1_pct = errors[0]
let mirror_error_code2_pct = errors[1]
let mirror_error_code3_pct = errors[2]
let mirror_error_code4_pct = errors[3]
let mirror_error_code8_pct = errors[4]
let mirror_error_code16_pct = errors[5]
let mirror_error_code31_pct = errors[6]
let sns_code1_v = senses[0]
let sns_code31_v = senses[6]
let vcasn_code1_v = cascodes[0]
let vcasn_code8_v = cascodes[4]
let vcasn_code31_v = cascodes[6]
print mirror_error_code1_pct mirror_error_code2_pct mirror_error_code3_pct mirror_error_code4_pct
print mirror_error_code8_pct mirror_error_code16_pct mirror_error_code31_pct
* copy's drain against SNS
let copy_drain_code1_mv = 1e3*drains[0]
let copy_drain_code8_mv = 1e3*drains[4]
let copy_drain_code31_mv = 1e3*drains[6]
print sns_code1_v sns_code31_v vcasn_code1_v vcasn_code8_v vcasn_code31_v
print copy_drain_code1_mv copy_drain_code8_mv copy_drain_code31_mv
.endc
.end
