* Hemtrip trim drift: calibrate at one end of the range, trip at the other

* The blocks' logic inputs come from sources that .control moves with the
* supply; hemtrip_analog's kit buffers are left out.
vvdd vdd 0 1.2
vvss vss 0 0
vdomain vddd 0 1.2
cdomain vgnd 0 200p
* domain current, collapses within 50 mV of its supply
idomain_set 0 domain_set 32u
rdomain_set domain_set 0 1
bdomain vddd vgnd i = v(domain_set) * min(1, max(0, (v(vddd) - v(vgnd)) / 50m))

.include @BENCHES@/reference_sink.spice

vfoot foot_on 0 0
viso iso_on 0 0
vcalon cal_on 0 0
ven en 0 0
vcode3 code3 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xswitch vdd vss vgnd sns foot_on iso_on cal_on hemtrip_switch
xbias vdd vss iref en vbp vcasp vbn vcasn hemtrip_bias
xcalsrc vdd sns vbp vcasp cal_on vss hemtrip_calsrc
xdac vdd vss x vbp vcasp vbn trim0 trim1 trim2 trim3 trim4 trim5 vss vss vss code3 vss hemtrip_dac
xcore vdd vss sns x vcasn vbp vbn en cmp hemtrip_core

.control
save v(cmp)

* Each decision is a fresh operating point and 2 us of transient, which
* settles the Schmitt trigger wherever the operating point left it. The
* operating points take most of the time, so windows and steps are few.
* Vectors live in the const plot so that they survive each transient.
let calibrate_temp = @CALIBRATE_TEMP@
let calibrate_supply = @CALIBRATE_SUPPLY@
let measure_temp = @MEASURE_TEMP@
let measure_supply = @MEASURE_SUPPLY@
let full_scale = 32u
let thresholds = vector(2)
let trim_found = 0

* 0: search at the calibration end, 1: threshold at the other end with that
* trim, 2: threshold at 0 C and 1.08 V with the trim at midscale, which is
* the same in both runs of a sample when both see the same mismatch
let task = 0
while task le 2
  let temp_now = measure_temp
  let supply = measure_supply
  let trim = trim_found
  let window = 0.1
  let limit = 10
  if task eq 0
    let temp_now = calibrate_temp
    let supply = calibrate_supply
    let trim = 0
    let limit = 6
  end
  if task eq 2
    let temp_now = 0
    let supply = 1.08
    let trim = 32
    let window = 0.2
    let limit = 7
  end
  option temp = $&temp_now
  alter vvdd dc = $&supply
  alter vdomain dc = $&supply
  alter ven dc = $&supply
  alter vcode3 dc = $&supply
  let half = supply/2

  if task eq 0
    alter vfoot dc = $&supply
    alter viso dc = 0
    alter vcalon dc = $&supply
  else
    alter vfoot dc = 0
    alter viso dc = $&supply
    alter vcalon dc = 0
  end

  let bit = 5
  while bit ge 0
    let level = supply*(floor(trim/2^bit) - 2*floor(trim/2^(bit+1)))
    alter vtrim$&bit dc = $&level
    let bit = bit - 1
  end

  * search the trim from the top bit, or halve the domain current's window
  let low = (1 - window)*full_scale
  let high = (1 + window)*full_scale
  let bit = 5
  let count = 0
  while count lt limit
    if task eq 0
      alter vtrim$&bit dc = $&supply
    else
      let middle = (low + high)/2
      alter idomain_set dc = $&middle
    end
    tran 0.1u 2u
    meas tran decided find v(cmp) at=1.9u
    set decided_text = "$&decided"
    setplot const
    destroy all
    let copy_wins = $decided_text gt half
    if task eq 0
      if copy_wins
        let trim = trim + 2^bit
      else
        alter vtrim$&bit dc = 0
      end
      let bit = bit - 1
    else
      if copy_wins
        let high = middle
      else
        let low = middle
      end
    end
    let count = count + 1
  end

  if task eq 0
    let trim_found = trim
  else
    if (low le (1 - window)*full_scale) or (high ge (1 + window)*full_scale)
      echo "error: the threshold lies outside its window of 32 uA"
    end
    let thresholds[task - 1] = 100*((low + high)/2/full_scale - 1)
  end
  let task = task + 1
end

let drift_pct = thresholds[0]
let untrimmed_cold_pct = thresholds[1]
print trim_found
print drift_pct
print untrimmed_cold_pct
.endc
