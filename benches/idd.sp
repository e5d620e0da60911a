* Hemtrip supply current in test mode at code 8 and in normal mode, trim loaded at midscale, logic at transistor level

.include sensor_frame.spice
.include logic_gates.spice
.include sensor_macro.spice

* Start armed in test mode with BLANK high, in the state that the routed logic
* reaches 25 us after reset in a gate-level run (flow/logic_state.py). At
* transistor level every free-running clock edge costs about 20 s of processor
* time, and the runs through reset stopped at some edges with 'timestep too
* small'. The operating point settles the analog part with its bias on.
.include ../build/gates/hemtrip_ctrl_armed.ic

.param rise=2n

* Trapezoidal integration here alone, with steps of at most 20 ns. With gear
* the run stopped with 'timestep too small' 0.6 ns into an input edge, at a
* different edge in each try, while the windows it finished agreed with
* trap's within 0.2 % (logic within 2 %). Trap with longer steps stopped the
* same way at ff_hot.
.option method=trap

vvdd vdd 0 {vdd}
vrst rst_src 0 {vdd}
vload load_src 0 0
vtrimi5 trimi5_src 0 {vdd}
vtrimi4 trimi4_src 0 0
vtrimi3 trimi3_src 0 0
vtrimi2 trimi2_src 0 0
vtrimi1 trimi1_src 0 0
vtrimi0 trimi0_src 0 0
vcode4 code4_src 0 0
vcode3 code3_src 0 {vdd}
vcode2 code2_src 0 0
vcode1 code1_src 0 0
vcode0 code0_src 0 0

* The domain has its own supply source, so only the sensor's VDD source and
* the logic's are measured. The reference branch flows from VDD and counts.

* Sensing at 16 uA (PASS_FAIL low) from 1.25 us, at 48 uA (high) from 9.25 us,
* normal mode from 15.25 us. Each window is four clock periods.
vtest test_src 0 pwl(0 {vdd} 15.25u {vdd} {15.25u+rise} 0)
vblank blank_src 0 pwl(0 {vdd} 1.25u {vdd} {1.25u+rise} 0 8.25u 0 {8.25u+rise} {vdd}
+ 9.25u {vdd} {9.25u+rise} 0)
vdomain_current domain_current 0 pwl(0 16u 8.45u 16u 8.95u 48u)

.control
save v(pass_fail) i(vvdd) i(vlogic)
tran 0.1u 20.25u 0 20n
meas tran supply_16u avg i(vvdd) from=4.25u to=8.25u
meas tran supply_48u avg i(vvdd) from=11.25u to=15.25u
meas tran supply_normal avg i(vvdd) from=16.25u to=20.25u
meas tran logic_16u avg i(vlogic) from=4.25u to=8.25u
meas tran logic_48u avg i(vlogic) from=11.25u to=15.25u
meas tran logic_normal avg i(vlogic) from=16.25u to=20.25u
meas tran pass_16u find v(pass_fail) at=7.75u
meas tran pass_48u find v(pass_fail) at=14.75u
let sensor_16u_ua = -1e6*supply_16u
let sensor_48u_ua = -1e6*supply_48u
let sensor_normal_ua = -1e6*supply_normal
let logic_16u_ua = -1e6*logic_16u
let logic_48u_ua = -1e6*logic_48u
let logic_normal_ua = -1e6*logic_normal
let idd_16u_ua = sensor_16u_ua + logic_16u_ua
let idd_48u_ua = sensor_48u_ua + logic_48u_ua
let normal_ua = sensor_normal_ua + logic_normal_ua
let test_ua = idd_16u_ua
if idd_48u_ua gt idd_16u_ua
  let test_ua = idd_48u_ua
end
let logic_ua = logic_16u_ua
if logic_48u_ua gt logic_16u_ua
  let logic_ua = logic_48u_ua
end
print sensor_16u_ua
print sensor_48u_ua
print sensor_normal_ua
print logic_16u_ua
print logic_48u_ua
print logic_normal_ua
print idd_16u_ua
print idd_48u_ua
print pass_16u
print pass_48u
print test_ua
print normal_ua
print logic_ua
.endc
