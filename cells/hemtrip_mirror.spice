* Hemtrip sense mirror, 32:1 units, cascoded copy
* A unit is a self-cascode pair with a shared gate. The long lower device works in
* triode and the wide upper one screens it from drain voltage. Keep the pair, since
* a single sg13_lv_nmos loses 5 % of current for 100 mV less V_DS even at l=4u.
* One finger is one unit. The layout draws M1 as two devices of 16 fingers either
* side of M2's single finger, and extraction keeps every finger as a device, so
* wide fingers keep the whole-sensor runs short. hemtrip_dac makes VCASN from a
* replica unit and cascode at the threshold's current, which puts COPY near
* V_SNS at the trip of every code.
.subckt hemtrip_mirror SNS X VCASN VSS

* Row dummies, one unit at each end
XDL_A VSS VSS VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XDL_B VSS VSS VSS VSS sg13_lv_nmos w=16u l=2u ng=1
XDR_A VSS VSS VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XDR_B VSS VSS VSS VSS sg13_lv_nmos w=16u l=2u ng=1

* Sense diode M1, 32 units
XM1A M1_MID SNS VSS VSS sg13_lv_nmos w=256u l=4u ng=32  ; V_SNS 0.39 V at 186 uA, ss_cold
XM1B SNS SNS M1_MID VSS sg13_lv_nmos w=512u l=2u ng=32  ; keeps the lower device in triode

* Copy M2, one unit at the centroid
XM2A M2_MID SNS VSS VSS sg13_lv_nmos w=8u l=4u ng=1  ; 64 um2, ratio 3 sigma 3 % at tt
XM2B COPY SNS M2_MID VSS sg13_lv_nmos w=16u l=2u ng=1

* Copy cascode
XM3 X VCASN COPY VSS sg13_lv_nmos w=16u l=1u ng=2  ; 62.5 nA/um at the code-8 trip, as the replica cascode
.ends hemtrip_mirror
