* Hemtrip trim and threshold DAC: trim law, trim steps, code-bit weights,
* supply currents and settling after a trim step

vvdd vdd 0 {vdd}
vvss vss 0 0
* bias and DAC supplies apart, for their currents
vbias_supply bias_vdd 0 {vdd}
vdac_supply dac_vdd 0 {vdd}
.include reference_sink.spice
ven en 0 {vdd}
xbias bias_vdd 0 iref en vbp vcasp vbn vcasn hemtrip_bias

* X held at the comparator's trip voltage
vx vx 0 0.65
vprobe vx x 0
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 dc 0 pwl(0 0)
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xdac dac_vdd 0 x vbp vcasp vbn trim0 trim1 trim2 trim3 trim4 trim5 code0 code1 code2 code3 code4 vcasn en hemtrip_dac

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
let supply_now = -i(vdac_supply)
let bias_now = -i(vbias_supply)
set current_text = "$&current_now"
set supply_text = "$&supply_now"
set bias_text = "$&bias_now"
setplot const
destroy all
let unit = $current_text/31
let dac_code31_ua = 1e6*$supply_text
let bias_ua = 1e6*$bias_text
let dac_supplies = vector(5)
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
  let supply_now = -i(vdac_supply)
  set current_text = "$&current_now"
  set supply_text = "$&supply_now"
  setplot const
  destroy all
  let weights[bit] = 100*($current_text/(unit*2^bit) - 1)
  let dac_supplies[bit] = 1e6*$supply_text
  let bit = bit + 1
end
let code_bit_error_max_pct = vecmax(abs(weights))
let code8_error_pct = weights[3]
let code16_error_pct = weights[4]
let code1_error_pct = weights[0]
print code1_error_pct code8_error_pct code16_error_pct code_bit_error_max_pct
let dac_code1_ua = dac_supplies[0]
let dac_code8_ua = dac_supplies[3]
print bias_ua dac_code1_ua dac_code8_ua dac_code31_ua

* A 16-LSB trim step at code 8, up from midscale at 10 us and back at 20 us,
* settled to half a trim step
alter vcode4 dc = 0
alter vcode3 dc = $&supply
let high_time = 10u + 2n
let low_time = 20u + 2n
alter @vtrim4[pwl] = [ 0 0 10u 0 $&high_time $&supply 20u $&supply $&low_time 0 ]
tran 0.01u 30u 0 0.05u
let threshold = -i(vprobe)
meas tran high_current avg threshold from=19u to=20u
meas tran low_current avg threshold from=29u to=30u
let half_step = 0.5*(currents[63] - currents[0])/63
let up_error = abs(threshold - high_current)
let down_error = abs(threshold - low_current)
meas tran up_settled when up_error=$&half_step cross=last from=10u to=20u
meas tran down_settled when down_error=$&half_step cross=last from=20u to=30u
let up_settle_us = 1e6*(up_settled - 10u)
let down_settle_us = 1e6*(down_settled - 20u)
let trim_settle_us = up_settle_us
if down_settle_us gt trim_settle_us
  let trim_settle_us = down_settle_us
end
print up_settle_us down_settle_us trim_settle_us
.endc
.end
