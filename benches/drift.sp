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
* Breakpoints at the end of each bit's wait, where the search stops and
* alters a trim source. The step after a breakpoint is short and of first
* order, which takes the source's jump; without it the search stopped with
* 'timestep too small' at some samples.
vbit_edges bit_edges 0 pulse(0 1 7.999u 1n 1n 3.998u 8u)
rbit_edges bit_edges 0 1k
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

xswitch vdd vss vgnd sns foot_on iso_on cal_on vbp vbn hemtrip_switch
xbias vdd vss iref en vbp vcasp vbn vcasn hemtrip_bias
xcalsrc vdd sns vbp vcasp cal_on vss hemtrip_calsrc
xdac vdd vss x vbp vcasp vbn trim0 trim1 trim2 trim3 trim4 trim5 vss vss vss code3 vss vcasn en hemtrip_dac
xcore vdd vss sns x vcasn vbp vbn en cmp hemtrip_core

.control
save v(cmp)

* Operating points cost most of the run, so each task takes as few as it
* can. The search is one transient that waits 8 us a bit, as the logic's
* does, and a threshold is where the comparator rises in a sweep of the domain
* current. Both directions run in one session, so they share one mismatch
* sample. Vectors that must survive an analysis live in the const plot.
let cold_temp = @COLD_TEMP@
let cold_supply = @COLD_SUPPLY@
let hot_temp = @HOT_TEMP@
let hot_supply = @HOT_SUPPLY@
let full_scale = 32u
let bit_time = 8u
let window = 0.1
let trims = vector(2)
let thresholds = vector(2)

* 0: search cold, 1: threshold hot with that trim, 2: search hot,
* 3: threshold cold with that trim
let task = 0
while task le 3
  let direction = floor(task/2)
  let searching = (task eq 0) or (task eq 2)
  let temp_now = hot_temp
  let supply = hot_supply
  if (task eq 0) or (task eq 3)
    let temp_now = cold_temp
    let supply = cold_supply
  end
  let trim = 32
  if searching eq 0
    let trim = trims[direction]
  end
  option temp = $&temp_now
  alter vvdd dc = $&supply
  alter vdomain dc = $&supply
  alter ven dc = $&supply
  alter vcode3 dc = $&supply
  let half = supply/2

  if searching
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

  if searching
    * search from the top bit, a stop at the end of each bit's wait
    let stop_at = bit_time
    while stop_at lt 5.5*bit_time
      stop when time = $&stop_at
      let stop_at = stop_at + bit_time
    end
    * Trapezoidal steps of 0.2 us at most: with gear, one sample at ss_cold
    * stopped with 'timestep too small' at the comparator's flip after a 0.5 us
    * step, and another after a 0.2 us step
    let last = 6*bit_time
    option method=trap
    tran 0.1u $&last 0 0.2u
    let trim = 0
    let bit = 5
    while bit ge 0
      let copy_wins = v(cmp)[length(v(cmp)) - 1] gt half
      if copy_wins
        let trim = trim + 2^bit
      else
        alter vtrim$&bit dc = 0
      end
      let bit = bit - 1
      if bit ge 0
        alter vtrim$&bit dc = $&supply
        resume
      end
    end
    delete all
    set trim_text = "$&trim"
  else
    * threshold: the domain current swept up until the comparator rises, in
    * steps of a thousandth of full scale for the window of 10 %
    let low = (1 - window)*full_scale
    let high = (1 + window)*full_scale
    let step = (high - low)/200
    dc idomain_set $&low $&high $&step
    let crossing = -1
    meas dc crossing when v(cmp)=$&half rise=1
    if (crossing le low) or (crossing ge high)
      echo "error: the threshold lies outside its window of 32 uA"
    end
    let threshold_now = 100*(crossing/full_scale - 1)
    set threshold_text = "$&threshold_now"
  end
  setplot const
  destroy all
  if searching
    let trims[direction] = $trim_text
  else
    let thresholds[direction] = $threshold_text
  end
  let task = task + 1
end

let cold_to_hot_trim = trims[0]
let cold_to_hot_pct = thresholds[0]
let hot_to_cold_trim = trims[1]
let hot_to_cold_pct = thresholds[1]
print cold_to_hot_trim
print cold_to_hot_pct
print hot_to_cold_trim
print hot_to_cold_pct
.endc
