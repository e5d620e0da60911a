* Hemtrip noise at the comparator's input X at the code-8 trip, referred to the domain current

* Whole analog macro while sensing at code 8 with midscale trim, its logic
* inputs from sources. The domain current is a noiseless source, so every
* noise source is the sensor's own.
vvdd vdd 0 {vdd}
vvss vss 0 0
.include ../../cells/hemtrip_analog.spice
.include ../reference_sink.spice
idomain 0 vgnd dc 32u ac 1
cdomain vgnd 0 200p
vfoot foot_on 0 0
viso iso_on 0 {vdd}
vcalon cal_on 0 0
ven en 0 {vdd}
vhigh high 0 {vdd}
xsensor vdd vss vgnd iref cmp foot_on iso_on cal_on en
+ vss high vss vss vss high vss vss vss vss vss hemtrip_analog
ccmp cmp 0 20f

.control
* Bring X to the comparator's reference by two DC sweeps of the domain
* current, the second 50 times finer. X moves about 6 mV a nanoamp there.
let centre = 32u
let span = 6u
let pass = 0
while pass lt 2
  let low = centre - span
  let high_end = centre + span
  let increment = span/50
  dc idomain $&low $&high_end $&increment
  let above = v(@X@) - v(@REF@)
  let crossing = -1
  let index = 1
  while index lt length(above)
    let before = above[index - 1]
    let after = above[index]
    if (crossing lt 0) and (before gt 0) and (after le 0)
      let crossing = low + increment*(index - 1 + before/(before - after))
    end
    let index = index + 1
  end
  if crossing lt 0
    echo "error: X does not cross the reference within $&span of $&centre A"
  end
  set crossing_text = "$&crossing"
  set increment_text = "$&increment"
  setplot const
  destroy all
  let centre = $crossing_text
  let span = $increment_text
  let pass = pass + 1
end

* Output noise at X from 1 Hz to 1 GHz, and the gain from the domain
* current at 1 Hz
alter idomain dc = $&centre
noise v(@X@) idomain dec 10 1 1g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
set gain_text = "$&gain"
setplot noise2
let output_noise = onoise_total
let gain = $gain_text
let domain = centre
echo "point noise"
print output_noise gain domain
.endc
