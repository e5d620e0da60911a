* Whole-sensor fixture shared by the sensor testbenches, control logic in Icarus

.include sensor_frame.spice
.include logic_cosim.spice
.include sensor_macro.spice

* Relative tolerance of 1e-3 for the whole sensor with its logic in Icarus.
* At tt it cut trip's processor time from 76 to 47 s and cal's from 145 to
* 75 s, each figure within 0.003 % or the same. func, trip and settle set
* their own.
.option reltol=1e-3
