* Whole-sensor fixture shared by the sensor testbenches, control logic in Icarus

.include sensor_frame.spice
.include logic_cosim.spice
.include sensor_macro.spice
