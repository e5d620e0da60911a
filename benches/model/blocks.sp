* Hemtrip model parameters from the blocks, as they are joined in the sensor

* The logic's outputs come from sources, so the kit buffers of hemtrip_analog
* are left out. Each code and trim pin follows a table of the settings index
* that benches/model.py writes, so that one DC sweep of the index passes
* through every setting. Most changes of setting need gmin stepping, about a
* second each, with or without points between settings, so the sweeps take
* whole steps.
vvdd vdd 0 {vdd}
vvss vss 0 0
vsetting setting 0 0
@SETTINGS@

* IREF pin current through vpin
.include ../reference_sink.spice
vpin pin iref 0
ven en 0 {vdd}
xbias vdd vss pin en vbp vcasp vbn vcasn hemtrip_bias

* Domain into VGND through vdomain, then through the isolating switch and
* vswitch into SNS. 32 uA in the DAC's settings, and each domain setting's
* threshold at its own code, since VCASN follows the code.
vscale scale 0 1
bdomain 0 domain i = v(scale)*pwl(v(setting), @DOMAIN_TABLE@)
vdomain domain vgnd 0
cdomain vgnd 0 200p
vfoot foot_on 0 0
viso iso_on 0 {vdd}
xswitch vdd vss vgnd switch_sns foot_on iso_on cal_on vbp vbn hemtrip_switch
vswitch switch_sns sns 0

* Calibration source into SNS through vcalsrc
vcalon cal_on 0 0
xcalsrc vdd calsrc_sns vbp vcasp cal_on vss hemtrip_calsrc
vcalsrc calsrc_sns sns 0

* X held at vhold, one step higher in the last DAC setting and in every second
* domain setting, and swept by vramp in the transient; DAC current through vdac
vhold hold 0 0.6
bstep stepped hold v = 20m*pwl(v(setting), @STEP_TABLE@)
vramp x stepped pwl(0 0 2u -0.1 52u 0.1 102u -0.1)
xcore vdd vss sns x vcasn vbp vbn en cmp hemtrip_core
ccmp cmp 0 25f
xdac vdd vss dac_x vbp vcasp vbn trim0 trim1 trim2 trim3 trim4 trim5 code0 code1 code2 code3 code4 vcasn en hemtrip_dac
vdac dac_x x 0

.control
* Each analysis prints its points before the next. Values that outlive an
* analysis live in the const plot. vramp is zero in every DC analysis.

* X at the comparator's replica reference, code 8, midscale trim, 32 uA
alter vsetting dc = @MIDSCALE@
op
let reference_now = v(@REF@)
let supply_now = v(vdd)
echo "point reference"
print reference_now supply_now
set reference_text = "$&reference_now"
set supply_text = "$&supply_now"
setplot const
let reference = $reference_text
let supply = $supply_text
let half = supply/2
alter vhold dc = $&reference

* Comparator with X swept 0.1 V either side of the reference
tran 0.1u 102u 0 0.2u
meas tran fall_time when v(cmp)=$&half fall=1 td=2u
meas tran rise_time when v(cmp)=$&half rise=1 td=52u
meas tran x_rising find v(x) at=$&fall_time
meas tran x_falling find v(x) at=$&rise_time
echo "point comparator"
print x_rising x_falling
setplot const

* Copy, sense current and leakage at the thresholds of the domain codes, each
* at its own code, with X at the reference and then one step above
dc vsetting @DOMAIN_FIRST@ @DOMAIN_LAST@ 1
let index = 0
while index lt length(v(setting))
  let x_held = v(x)[index]
  let domain = i(vdomain)[index]
  let switch = i(vswitch)[index]
  let calsrc = i(vcalsrc)[index]
  let copy = i(vdac)[index] - i(vhold)[index]
  let iref = i(vpin)[index]
  let sense_voltage = v(sns)[index]
  echo "point domain"
  print x_held domain switch calsrc copy iref sense_voltage
  let index = index + 1
end
setplot const

* DAC at each setting, 32 uA in the diode
alter vhold dc = $&reference
dc vsetting 0 @LAST@ 1
let index = 0
while index lt length(v(setting))
  let setting_now = v(setting)[index]
  if abs(setting_now - floor(setting_now + 0.5)) lt 1m
    let x_held = v(x)[index]
    let dac = i(vdac)[index]
    let iref = i(vpin)[index]
    echo "point setting"
    print setting_now x_held dac iref
  end
  let index = index + 1
end
setplot const

* Calibration: footer on, isolating switch off, source on, domain idle
alter vsetting dc = @MIDSCALE@
alter vscale dc = 0
alter vfoot dc = $&supply
alter viso dc = 0
alter vcalon dc = $&supply
op
let switch = i(vswitch)
let calsrc = i(vcalsrc)
let dac = i(vdac)
let copy = i(vdac) - i(vhold)
let iref = i(vpin)
let sense_voltage = v(sns)
echo "point calibration"
print switch calsrc dac copy iref sense_voltage
.endc
