* Hemtrip trim and threshold DAC: trim law, trim steps and code-bit weights

vvdd vdd 0 {vdd}
vvss vss 0 0
.include reference_sink.spice
ven en 0 {vdd}
xbias vdd 0 iref en vbp vcasp vbn vcasn hemtrip_bias

* X held at the comparator's trip voltage
vx vx 0 0.65
vprobe vx x 0
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdac vdd 0 x vbp vcasp vbn trim0 trim1 trim2 trim3 trim4 trim5 code0 code1 code2 code3 code4 vcasn hemtrip_dac

.control
* The DAC holds no state, so each setting is an operating point. Vectors live
* in the const plot so that they survive each operating point.
op
let supply_now = v(vdd)
set supply_text = "$&supply_now"
setplot const
destroy all
let supply = $supply_text
let currents = vector(64)
let trim = 0
while trim lt 64
  let bit = 0
  while bit lt 6
    let level = supply*(floor(trim/2^bit) - 2*floor(trim/2^(bit+1)))
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let current_now = -i(vprobe)
  set current_text = "$&current_now"
  setplot const
  destroy all
  let currents[trim] = $current_text
  let trim = trim + 1
end

* Trim law against s(t) = 0.75 + t/128, steps in LSB of the whole span
let lsb = (currents[63] - currents[0])/63
let steps = (currents[1,63] - currents[0,62])/lsb
let trim_step_min_lsb = vecmin(steps)
let trim_step_max_lsb = vecmax(steps)
let trim_span = currents[63]/currents[0]
let midscale_unit_na = currents[32]/8*1e9
print trim_step_min_lsb trim_step_max_lsb trim_span midscale_unit_na

* Code bits alone at midscale trim, against a unit from code 31
alter vtrim5 dc = $&supply
alter vtrim4 dc = 0
alter vtrim3 dc = 0
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
alter vcode3 dc = $&supply
alter vcode4 dc = $&supply
alter vcode2 dc = $&supply
alter vcode1 dc = $&supply
alter vcode0 dc = $&supply
op
let current_now = -i(vprobe)
set current_text = "$&current_now"
setplot const
destroy all
let unit = $current_text/31
let weights = vector(5)
let bit = 0
while bit lt 5
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  alter vcode4 dc = 0
  alter vcode$&bit dc = $&supply
  op
  let current_now = -i(vprobe)
  set current_text = "$&current_now"
  setplot const
  destroy all
  let weights[bit] = 100*($current_text/(unit*2^bit) - 1)
  let bit = bit + 1
end
let code_bit_error_max_pct = vecmax(abs(weights))
let code8_error_pct = weights[3]
let code16_error_pct = weights[4]
let code1_error_pct = weights[0]
print code1_error_pct code8_error_pct code16_error_pct code_bit_error_max_pct
.endc
.end
