* Hemtrip comparator at X between the copy and the code-8 threshold

vvdd vdd 0 {vdd}
vvss vss 0 0
* comparator supply apart, for its current
vprobe vdd vdd_comparator 0
.include reference_sink.spice
* more wiring on the sink's nodes; with gate capacitance and 100 fF alone this run
* stopped with 'timestep too small' on the input at the comparator's flips at tt,
* ss_cold and sf_cold
creference_in_more reference_in vss 1p
creference_x_more reference_x vss 1p
creference_y_more reference_y vss 1p
creference_cascode_more reference_cascode vss 1p
ven en 0 {vdd}
xbias vdd 0 iref en vbp vcasp vbn vcasn hemtrip_bias
xdac vdd 0 x vbp vcasp vbn 0 0 0 0 0 en 0 0 0 en 0 vcasn en hemtrip_dac
xcore vdd_comparator 0 sns x vcasn vbp vbn en cmp hemtrip_core
* PASS_FAIL pin and a buf_1 input
ccmp cmp 0 25f

* Sense current ramps over 0.85 to 1.15 of 32 uA, up and down in 4800 us each,
* then steps between 16 and 48 uA. The gap between the up and down trips holds
* the hysteresis and twice the ramp's lag, so it bounds the hysteresis.
isns 0 sns pwl(0 27.2u 20u 27.2u 4820u 36.8u 4840u 36.8u 9640u 27.2u
+ 9660u 27.2u 9660.01u 16u 9680u 16u 9680.01u 48u 9700u 48u 9700.01u 16u)

.control
save v(cmp) i(vprobe) v(vdd)
* steps of 0.2 us at most; with 0.5 us the run stopped with 'timestep too small'
* as X neared the trip at ff_cold
tran 0.1u 9720u 0 0.2u
meas tran supply find v(vdd) at=10u
let half = supply/2
meas tran up_time when v(cmp)=$&half rise=1 td=20u
meas tran down_time when v(cmp)=$&half fall=1 td=4840u
meas tran delay_rise trig at=9680.01u targ v(cmp) val=$&half rise=1 td=9680u
meas tran delay_fall trig at=9700.01u targ v(cmp) val=$&half fall=1 td=9700u
meas tran current_low avg i(vprobe) from=10u to=20u
meas tran current_high avg i(vprobe) from=4830u to=4840u

* trip points in percent of 32 uA
let trip_up_pct = 100*(0.3*(up_time - 20u)/4800u - 0.15)
let trip_down_pct = 100*(0.15 - 0.3*(down_time - 4840u)/4800u)
let trip_pct = (trip_up_pct + trip_down_pct)/2
let hysteresis_bound_pct = trip_up_pct - trip_down_pct
let delay_rise_us = delay_rise*1e6
let delay_fall_us = delay_fall*1e6
let comparator_ua = 1e6*max(abs(current_low), abs(current_high))
print trip_pct hysteresis_bound_pct delay_rise_us delay_fall_us comparator_ua
.endc
.end
