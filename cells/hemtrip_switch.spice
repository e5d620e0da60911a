* hemtrip_switch

.subckt hemtrip_switch VDD VSS VGND SNS FOOT_ON ISO_ON CAL_ON VBP VBN

* Stacked footer
XMF1 vgnd_strap foot_gate MID VSS sg13_lv_nmos w=1200u l=0.13u ng=240
* 0.70 ohm at ss_hot in 5 um fingers
XMF2 MID foot_gate vss_strap VSS sg13_lv_nmos w=1200u l=0.13u ng=240
* 0.70 ohm at ss_hot, leaks from the guard at V_SNS while sensing
RSTRAP1 VGND vgnd_strap r={0.3*res_rpara}
* VGND strap, estimate
RSTRAP2 vss_strap VSS r={0.2*res_rpara}
* VSS strap, estimate

* Middle node guard
* A follower holds MID at VGND while sensing, so MF1 has no V_DS and MF2's leakage
* comes from VDD. Loop stability and offset are in benches/guard.sp.
XGTS guard_tail_switch guard_on_n VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1
XGT guard_tail VBP guard_tail_switch VDD sg13_lv_pmos w=1u l=4u ng=1
* DAC unit, 125 nA, switched off outside sensing
XGA guard_diode VGND guard_tail VDD sg13_lv_pmos w=4u l=2u ng=1
XGB guard_out mid_sense guard_tail VDD sg13_lv_pmos w=4u l=2u ng=1
* PMOS pair as VGND starts at the footer drop, weak inversion
XGNA guard_diode guard_diode VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XGNB guard_out guard_diode VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* long mirror, 31 dB of loop gain leaves at most 7.4 mV of V_DS on MF1
XGC guard_out VGND cap_cmim w=24u l=24u
* 0.86 pF sets the crossing below the follower's pole, 60 degrees at ss_cold and tt;
* returned to VGND so the follower's gate rides VGND's charge without slewing
XGFS guard_supply guard_on_n guard_supply_stack VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
XGFSS guard_supply_stack guard_on_n VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1
* stacked and long as VDD sits across them in normal mode, few mV at 1 uA
XGF guard_supply guard_out MID VSS sg13_lv_nmos w=4u l=0.5u ng=1
* follower, carries MF2's leakage and the sink, up to 0.93 uA at ff_hot
XGS MID VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* NMOS unit, 125 nA keeps the follower's pole above the crossing with MF2 cold
XGD guard_out guard_on_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* follower off outside sensing
RSENSE MID mid_sense r={10*res_rpara}
* MID sense line, estimate

* Footer gate driver
* Stack each device that is off in normal mode with VDD across it, two in series of
* twice the width. That keeps the drive and halves the leakage at tt and ff_hot.
XMN1 foot_b FOOT_ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 foot_b FOOT_ON foot_b_stack VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP1S foot_b_stack FOOT_ON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* light load on the kit buffer
XMN2 foot_2 foot_b foot_2_stack VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN2S foot_2_stack foot_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN2B foot_2 guard_on foot_2_stack VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN2BS foot_2_stack guard_on VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP2 foot_2 foot_b foot_nor VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP2B foot_nor guard_on VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* NOR holds the footer off until the guard is off, series PMOS doubled
XMN3 foot_3 foot_2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMP3 foot_3 foot_2 foot_3_stack VDD sg13_lv_pmos w=12u l=0.13u ng=4
XMP3S foot_3_stack foot_2 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=4
* taper 3
XMN4 foot_gate foot_3 foot_gate_stack VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMN4S foot_gate_stack foot_3 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XMP4 foot_gate foot_3 VDD VDD sg13_lv_pmos w=16u l=0.13u ng=4
* 2.9 pF of footer gate, 50 ns allowed, ss_hot
XCGATE foot_gate VSS cparasitic c=150f
* footer gate line, estimate

* Break-before-make for the guard
XMN5 foot_low foot_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP5 foot_low foot_gate VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
* weak PMOS, trips below 0.3 V so MF2 is off first
XMN6 guard_on_n foot_b nand_foot VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN7 nand_foot foot_low VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP6 guard_on_n foot_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP7 guard_on_n foot_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* guard on only with FOOT_ON low and the footer gate low
XMN8 guard_on guard_on_n VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMP8 guard_on guard_on_n guard_on_stack VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP8S guard_on_stack guard_on_n VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* weak NMOS, low only once the guard's switches are off, 0.15 um2 as it is on in normal mode

* Isolating switch
XMI1 VGND iso_gate ISO_MID VSS sg13_lv_nmos w=48u l=0.2u ng=6
XMI2 ISO_MID iso_gate SNS VSS sg13_lv_nmos w=48u l=0.2u ng=6
* 22 mV at 186 uA, ss_cold. Half the gate area of 64/0.3 um, whose tunnelling
* fed 55 nA into VGND while sensing at ff_hot, code 1.
XMPI ISO_MID iso_pull_n iso_mid_stack VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPIS iso_mid_stack iso_pull_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* pulls ISO_MID to VDD in calibration only, since one switch of equal drop leaks 0.1 uA at ff_hot
XMPD ISO_MID iso_pull_down VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* holds ISO_MID at VSS in normal mode, so neither switch device sees V_DS, least gate area as it is on there

* Isolating switch driver
* Stacked as the footer driver
XMN11 iso_b ISO_ON iso_b_stack VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN11S iso_b_stack ISO_ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN11B iso_b foot_high_n iso_b_stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN11BS iso_b_stack foot_high_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP11 iso_b ISO_ON iso_b_nor VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP11B iso_b_nor foot_high_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* light load on the kit buffer; NOR keeps the switch on until the footer gate is high,
* so VGND never floats when ISO_ON falls with FOOT_ON rising
XMN9 foot_high_n foot_gate VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XMP9 foot_high_n foot_gate foot_high_stack VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP9S foot_high_stack foot_gate VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* weak NMOS, low only once the footer gate is near VDD, 0.15 um2 as it is on in normal mode
XMN12 iso_gate iso_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN12B iso_gate iso_pull_on VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN12C iso_gate iso_down_on VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP12 iso_gate iso_b iso_nor VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP12B iso_nor iso_pull_on iso_nor_down VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMP12C iso_nor_down iso_down_on VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* NOR holds the switch off until its pull-up and pull-down are off, narrow series PMOS as the
* 38 um2 of switch gate has no timing limit
XCISO iso_gate VSS cparasitic c=30f
* switch gate line, estimate
XMN13 iso_low iso_gate iso_low_stack VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMN13S iso_low_stack iso_gate VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMP13 iso_low iso_gate VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
* weak PMOS, trips below 0.3 V, NMOS stacked at the width of one, no timing limit
XMN14 iso_pull_n iso_b nand_iso VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN15 nand_iso iso_low nand_iso_low VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN17 nand_iso_low iso_down_low nand_iso_down VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMN18 nand_iso_down CAL_ON VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP14 iso_pull_n iso_b VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP15 iso_pull_n iso_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP17 iso_pull_n iso_down_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMP18 iso_pull_n CAL_ON VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* pull-up on only in calibration, with ISO_ON low and the switch and pull-down gates low
* inputs low in normal mode at the VSS end, which leaves the devices above little gate voltage
XMN16 iso_pull_on iso_pull_n VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMP16 iso_pull_on iso_pull_n iso_pull_stack VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMP16S iso_pull_stack iso_pull_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* weak NMOS, low only once the pull-up gate is near VDD, 0.15 um2 as it is on in normal mode,
* PMOS stacked at the width of one, no timing limit

* Break-before-make for the pull-down
XMN19 iso_pull_down CAL_ON iso_down_stack VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN19S iso_down_stack CAL_ON VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN20 iso_pull_down ISO_ON iso_down_stack VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN20S iso_down_stack ISO_ON VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN21 iso_pull_down iso_gate iso_down_stack VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN21S iso_down_stack iso_gate VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN22 iso_pull_down iso_pull_on iso_down_stack VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN22S iso_down_stack iso_pull_on VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP19 iso_pull_down CAL_ON iso_down_nor1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP20 iso_down_nor1 ISO_ON iso_down_nor2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP21 iso_down_nor2 iso_gate iso_down_nor3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP22 iso_down_nor3 iso_pull_on VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* pull-down on only with CAL_ON and ISO_ON low, the switch gate below an NMOS threshold and the
* pull-up off, four minimum PMOS in series against NMOS pairs as strong as one of 0.3 um
XMN23 iso_down_low iso_pull_down VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP23 iso_down_low iso_pull_down VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
* weak PMOS, high only once the pull-down gate is below 0.3 V, small NMOS as it is on in normal mode
XMN24 iso_down_on iso_down_low iso_down_on_stack VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN24S iso_down_on_stack iso_down_low VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP24 iso_down_on iso_down_low VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* high while the pull-down may conduct, holds the switch off

.ends hemtrip_switch
