* Hemtrip calibration source, 64 x IREF into the sense diode
.subckt hemtrip_calsrc VDD SNS VBP VCASP CAL_ON VSS
* CAL_ON complement
XMI1 CALB CAL_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI2 CALB CAL_ON VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* mirror gate switch
XMGN VBP CAL_ON G VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; carries only gate charge
XMGP VBP CALB G VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMGU G CAL_ON VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up, long for low leakage into VBP
* cascode gate switch
XMKN VCASP CAL_ON K VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMKP VCASP CALB K VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMKU K CAL_ON VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up
* mirror, 64 x IREF
XM S G VDD VDD sg13_lv_pmos w=256u l=4u ng=256  ; 256 unit fingers, 32 uA
XMC D K S VDD sg13_lv_pmos w=128u l=0.5u ng=128  ; 250 nA a finger, as the reference cascode
* off switch
* stacks a third device, the mirror alone leaks about 5 nA at ff, 70 C
XMO SNS CALB D VDD sg13_lv_pmos w=4u l=0.5u ng=1  ; drop about 50 mV at 32 uA
* output wire to SNS, estimate
XCOUT SNS VSS cparasitic c=10f
.ends hemtrip_calsrc
