* Hemtrip bias distribution
.subckt hemtrip_bias VDD VSS IREF EN VBP VCASP VBN VCASN
* enable complement
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* reference diode
* Four units, each four 0.5/2 um fingers in parallel four times in series: the DAC
* unit's 125 nA at sixteen fingers' area. The calibration source and the DAC's trim
* base are built from the same finger, so both track IREF over corners. Unit
* mismatch sets most of the calibration source's error.
* Cascoded so its V_DS equals the cascoded mirrors' (calibration source, DAC).
XMR1A VBPM1A VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=4  ; unit 1, four in series
XMR1B VBPM1B VBP VBPM1A VDD sg13_lv_pmos w=2u l=2u ng=4
XMR1C VBPM1C VBP VBPM1B VDD sg13_lv_pmos w=2u l=2u ng=4
XMR1D VBPD VBP VBPM1C VDD sg13_lv_pmos w=2u l=2u ng=4
XMR2A VBPM2A VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=4  ; unit 2, four in series
XMR2B VBPM2B VBP VBPM2A VDD sg13_lv_pmos w=2u l=2u ng=4
XMR2C VBPM2C VBP VBPM2B VDD sg13_lv_pmos w=2u l=2u ng=4
XMR2D VBPD VBP VBPM2C VDD sg13_lv_pmos w=2u l=2u ng=4
XMR3A VBPM3A VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=4  ; unit 3, four in series
XMR3B VBPM3B VBP VBPM3A VDD sg13_lv_pmos w=2u l=2u ng=4
XMR3C VBPM3C VBP VBPM3B VDD sg13_lv_pmos w=2u l=2u ng=4
XMR3D VBPD VBP VBPM3C VDD sg13_lv_pmos w=2u l=2u ng=4
XMR4A VBPM4A VBP VDD VDD sg13_lv_pmos w=2u l=2u ng=4  ; unit 4, four in series
XMR4B VBPM4B VBP VBPM4A VDD sg13_lv_pmos w=2u l=2u ng=4
XMR4C VBPM4C VBP VBPM4B VDD sg13_lv_pmos w=2u l=2u ng=4
XMR4D VBPD VBP VBPM4C VDD sg13_lv_pmos w=2u l=2u ng=4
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

* VCASN off
* hemtrip_dac makes VCASN from a replica at the threshold's current
XMND VCASN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  ; off pull-down

* bias line wires to the calibration source, DAC and comparator, estimates
XCVBP VBP VSS cparasitic c=30f
XCVCASP VCASP VSS cparasitic c=20f
XCVBN VBN VSS cparasitic c=20f
XCVCASN VCASN VSS cparasitic c=15f
.ends hemtrip_bias
