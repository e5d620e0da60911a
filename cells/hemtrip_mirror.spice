* Hemtrip sense mirror, 64:2 units, cascoded copy
* A unit is a self-cascode pair with a shared gate. The long lower device works in
* triode and the wide upper one screens it from drain voltage. Keep the pair, since
* a single sg13_lv_nmos loses 5 % of current for 100 mV less V_DS even at l=4u.
* The units of M1 and of M2 are merged into one device each, whose mismatch the
* kit draws from the total area as for the sum of the units. The layout draws
* M1 as two devices of 32 fingers either side of M2. Keep VCASN near 0.6 V:
* above 0.65 V the cascode leaves saturation near the comparator trip and the
* output resistance at 1 uA falls below 100 Mohm.
.subckt hemtrip_mirror SNS X VCASN VSS

* Row dummies, one unit at each end
XDL_A VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XDL_B VSS VSS VSS VSS sg13_lv_nmos w=8u l=2u ng=1
XDR_A VSS VSS VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XDR_B VSS VSS VSS VSS sg13_lv_nmos w=8u l=2u ng=1

* Sense diode M1, 64 units
XM1A M1_MID SNS VSS VSS sg13_lv_nmos w=256u l=4u ng=64  ; V_SNS 0.39 V at 186 uA, ss_cold
XM1B SNS SNS M1_MID VSS sg13_lv_nmos w=512u l=2u ng=64  ; keeps the lower device in triode

* Copy M2, 2 units at the centroid
XM2A M2_MID SNS VSS VSS sg13_lv_nmos w=8u l=4u ng=2  ; 64 um2, ratio 3 sigma 3 % at tt
XM2B COPY SNS M2_MID VSS sg13_lv_nmos w=16u l=2u ng=2

* Copy cascode
XM3 X VCASN COPY VSS sg13_lv_nmos w=16u l=1u ng=2  ; COPY 0.25 V at 6 uA, VCASN 0.6 V, ss_cold
.ends hemtrip_mirror
