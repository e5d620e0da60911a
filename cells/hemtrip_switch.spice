* hemtrip_switch

.subckt hemtrip_switch VDD VSS VGND SNS FOOT_ON ISO_ON

* Stacked footer
XMF1 vgnd_strap foot_gate MID VSS sg13_lv_nmos w=1200u l=0.13u ng=240
* 0.70 ohm at ss_hot in 5 um fingers
XMF2 MID foot_gate vss_strap VSS sg13_lv_nmos w=1200u l=0.13u ng=240
* 0.70 ohm at ss_hot, leaks 60 nA from VDD at tt
RSTRAP1 VGND vgnd_strap r={0.3*res_rpara}
* VGND strap, estimate
RSTRAP2 vss_strap VSS r={0.2*res_rpara}
* VSS strap, estimate

* Middle node pull-up
XMPU MID foot_pull_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* holds MID against 2 uA of MF2 leakage, ff_hot

* Footer gate driver
XMN1 foot_b FOOT_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 foot_b FOOT_ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* light load on the kit buffer
XMN2 foot_2 foot_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN2B foot_2 foot_pull_on VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP2 foot_2 foot_b foot_nor VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP2B foot_nor foot_pull_on VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* NOR holds the footer off until the pull-up is off, series PMOS doubled
XMN3 foot_3 foot_2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMP3 foot_3 foot_2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
* taper 3
XMN4 foot_gate foot_3 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XMP4 foot_gate foot_3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
* 2.9 pF of footer gate, 50 ns allowed, ss_hot
XCGATE foot_gate VSS cparasitic c=150f
* footer gate line, estimate

* Break-before-make for the pull-up
XMN5 foot_low foot_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP5 foot_low foot_gate VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
* weak PMOS, trips below 0.3 V so MF2 is off first
XMN6 foot_pull_n foot_b nand_foot VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN7 nand_foot foot_low VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP6 foot_pull_n foot_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP7 foot_pull_n foot_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* pull-up on only with FOOT_ON low and the footer gate low
XMN8 foot_pull_on foot_pull_n VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMP8 foot_pull_on foot_pull_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* weak NMOS, low only once the pull-up gate is near VDD

* Isolating switch
XMI1 VGND iso_gate ISO_MID VSS sg13_lv_nmos w=64u l=0.3u ng=8
XMI2 ISO_MID iso_gate SNS VSS sg13_lv_nmos w=64u l=0.3u ng=8
* 22 mV at 186 uA, ss_cold, SNS 0.42 V, 0.3 um clears the short-channel Vt rise
XMPI ISO_MID iso_pull_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* pulls ISO_MID to VDD while off, since one switch of equal drop leaks 0.1 uA at ff_hot

* Isolating switch driver
XMN11 iso_b ISO_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP11 iso_b ISO_ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* light load on the kit buffer
XMN12 iso_gate iso_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN12B iso_gate iso_pull_on VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP12 iso_gate iso_b iso_nor VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMP12B iso_nor iso_pull_on VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
* NOR holds the switch off until its pull-up is off, 38 um2 of gate, no timing limit
XCISO iso_gate VSS cparasitic c=30f
* switch gate line, estimate
XMN13 iso_low iso_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP13 iso_low iso_gate VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
* weak PMOS, trips below 0.3 V
XMN14 iso_pull_n iso_b nand_iso VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN15 nand_iso iso_low VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP14 iso_pull_n iso_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP15 iso_pull_n iso_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* pull-up on only with ISO_ON low and the switch gate low
XMN16 iso_pull_on iso_pull_n VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMP16 iso_pull_on iso_pull_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* weak NMOS, low only once the pull-up gate is near VDD

.ends hemtrip_switch
