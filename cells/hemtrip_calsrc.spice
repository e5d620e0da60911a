* Hemtrip calibration source, 64 x IREF into the sense diode
.subckt hemtrip_calsrc VDD SNS VBP VCASP CAL_ON VSS
* CAL_ON complement
XMI1 CALB CAL_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI2 CALB CAL_ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* mirror gate switch
* The mirror's gate tunnelling current, up to 7 nA, flows through this switch in
* calibration, and while off it leaks from G at VDD into VBP, which moves the DAC in
* sensing alone. 8/1 um balances the two at about 0.1 % each. No NMOS, since VBP
* never falls below 0.59 V.
XMGP VBP CALB G VDD sg13_lv_pmos w=8u l=1u ng=2
XMGU G CAL_ON VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up, long for low leakage into VBP

* cascode gate switch
XMKN VCASP CAL_ON K VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMKP VCASP CALB K VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMKU K CAL_ON VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up

* mirror, 64 x IREF
* Single 0.5/2 um fingers, the reference's finger, a quarter of the gate of
* 1/4 um fingers, which held VBP for up to 9.6 us in calibration. The
* reference's four units set the mismatch. 255 fingers, not 256: a single
* finger carries 0.4 % more than the reference's stacked ones.
XM S G VDD VDD sg13_lv_pmos w=127.5u l=2u ng=255  ; 32 uA, 255 um2 of gate
XMC D K S VDD sg13_lv_pmos w=128u l=0.5u ng=128  ; 250 nA a finger, as the reference cascode

* off switch
* stacks a third device, the mirror alone leaks about 5 nA at ff, 70 C. NMOS, since
* a PMOS here needs 0.78 V of V_SG at 32 uA and leaves the cascode no headroom at ss_cold.
XMO D CAL_ON SNS VSS sg13_lv_nmos w=4u l=0.5u ng=1  ; 20 mV at 32 uA

.ends hemtrip_calsrc
