* Stand-in for the sense diode M1, 32 units of 8/4 um under 16/2 um with a
* shared gate, for the testbenches of the switch alone
.subckt sense_diode SNS VSS
XM1A mid SNS VSS VSS sg13_lv_nmos w=256u l=4u ng=32
XM1B SNS SNS mid VSS sg13_lv_nmos w=512u l=2u ng=32
.ends sense_diode
