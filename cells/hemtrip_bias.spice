* Hemtrip bias distribution
.subckt hemtrip_bias VDD VSS IREF EN VBP VCASP VBN VCASN
* enable complement
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* reference diode
* Each of the four units is two pairs of 1/4 um fingers in series, so it carries the
* DAC unit's 125 nA at four times its area. Unit mismatch sets most of the calibration
* source's error. Cascoded so its V_DS equals the cascoded mirrors' (calibration source, DAC).
XMR1A VBPM1 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1  ; unit 1, lower pair
XMR1B VBPM1 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR1C VBPD VBP VBPM1 VDD sg13_lv_pmos w=1u l=4u ng=1  ; unit 1, upper pair
XMR1D VBPD VBP VBPM1 VDD sg13_lv_pmos w=1u l=4u ng=1
XMR2A VBPM2 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR2B VBPM2 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR2C VBPD VBP VBPM2 VDD sg13_lv_pmos w=1u l=4u ng=1
XMR2D VBPD VBP VBPM2 VDD sg13_lv_pmos w=1u l=4u ng=1
XMR3A VBPM3 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR3B VBPM3 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR3C VBPD VBP VBPM3 VDD sg13_lv_pmos w=1u l=4u ng=1
XMR3D VBPD VBP VBPM3 VDD sg13_lv_pmos w=1u l=4u ng=1
XMR4A VBPM4 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR4B VBPM4 VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMR4C VBPD VBP VBPM4 VDD sg13_lv_pmos w=1u l=4u ng=1
XMR4D VBPD VBP VBPM4 VDD sg13_lv_pmos w=1u l=4u ng=1
XMRC VBP VCASP VBPD VDD sg13_lv_pmos w=2u l=0.5u ng=2  ; 250 nA a finger, as every cascode on VCASP

* reference switch
* open when off so the pin may fall, NMOS keeps the pin below VBP
XMRS VBP EN IREF VSS sg13_lv_nmos w=1u l=0.5u ng=1  ; passes 500 nA with its gate at VDD
XMRU VBP EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up, long for low leakage into VBP

* VBN
XMBP VBN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1  ; DAC unit, 125 nA
XMBN VBN VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; NMOS unit diode
XMBD VBN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  ; off pull-down

* VCASP
XMCN1 VCASP VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; NMOS unit, 125 nA
XMCN2 VCASP VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; second unit, 250 nA speeds the line
XMCP VCASP VCASP VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1  ; mirror V_DS near 0.3 V, where a unit's current moves 0.01 %/mV
XMCU VCASP EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up

* VCASN
* A replica of the copy's cascode over an eighth of a sense unit, both at the
* current density of the code-8 trip, puts COPY at V_SNS there at every corner
* and temperature, so the mirror's ratio holds as the chip warms.
XMNP VCASN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1  ; DAC unit, 125 nA
XMNC VCASN VCASN REP VSS sg13_lv_nmos w=2u l=1u ng=1  ; an eighth of the copy cascode at 62.5 nA/um
XMNRB REP REP REPM VSS sg13_lv_nmos w=2u l=2u ng=1  ; an eighth of a sense unit, REP at V_SNS of the code-8 trip
XMNRA REPM REP VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XMND VCASN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  ; off pull-down

* bias line wires to the calibration source, DAC and comparator, estimates
XCVBP VBP VSS cparasitic c=30f
XCVCASP VCASP VSS cparasitic c=20f
XCVBN VBN VSS cparasitic c=20f
XCVCASN VCASN VSS cparasitic c=15f
.ends hemtrip_bias
