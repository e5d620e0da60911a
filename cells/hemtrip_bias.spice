* Hemtrip bias distribution
.subckt hemtrip_bias VDD VSS IREF EN VBP VCASP VBN VCASN
* enable complement
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* reference diode
* cascoded so its V_DS equals the cascoded mirrors' (calibration source, DAC)
XMR1 VBPD VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1  ; unit, 4 units take the 500 nA
XMR2 VBPD VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR3 VBPD VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR4 VBPD VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMRC VBP VCASP VBPD VDD sg13_lv_pmos w=2u l=0.5u ng=2  ; 250 nA a finger, as every cascode on VCASP
* reference switch
* open when off so the pin may fall, NMOS keeps the pin below VBP
XMRS VBP EN IREF VSS sg13_lv_nmos w=1u l=0.5u ng=1  ; passes 500 nA with its gate at VDD
XMRU VBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up, long for low leakage into VBP
* VBN
XMBP VBN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1  ; unit, 125 nA
XMBN VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; NMOS unit diode
XMBD VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  ; off pull-down
* VCASP
XMCN1 VCASP VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; NMOS unit, 125 nA
XMCN2 VCASP VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; second unit, 250 nA speeds the line
XMCP VCASP VCASP VDD VDD sg13_lv_pmos w=2u l=10u ng=1  ; mirror V_DS 0.11 to 0.16 V over corners
XMCU VCASP EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up
* VCASN
XMNP VCASN VBP VDD VDD sg13_lv_pmos w=4u l=4u ng=4  ; 4 units, 500 nA
XMNC VCASN VCASN REP VSS sg13_lv_nmos w=8u l=1u ng=1  ; half the copy cascode at half its code-8 trip current
XMNRB REP REP REPM VSS sg13_lv_nmos w=8u l=2u ng=1  ; half a sense unit, REP at V_SNS of the code-8 trip
XMNRA REPM REP VSS VSS sg13_lv_nmos w=4u l=4u ng=1
XMND VCASN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  ; off pull-down
* bias line wires to the calibration source, DAC and comparator, estimates
XCVBP VBP VSS cparasitic c=30f
XCVCASP VCASP VSS cparasitic c=20f
XCVBN VBN VSS cparasitic c=20f
XCVCASN VCASN VSS cparasitic c=15f
.ends hemtrip_bias
