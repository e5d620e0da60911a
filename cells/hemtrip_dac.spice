* Hemtrip trim and threshold DAC
* Each threshold bit's units are one device: its error is the sum of the
* units', which the kit draws from the total area alike.
.subckt hemtrip_dac VDD VSS X VBP VCASP VBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CODE0 CODE1 CODE2 CODE3 CODE4 VCASN EN
* input complements
XITRIM0P TRIM0B TRIM0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XITRIM0N TRIM0B TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XITRIM1P TRIM1B TRIM1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XITRIM1N TRIM1B TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XITRIM2P TRIM2B TRIM2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XITRIM2N TRIM2B TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XITRIM3P TRIM3B TRIM3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XITRIM3N TRIM3B TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XITRIM4P TRIM4B TRIM4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XITRIM4N TRIM4B TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XITRIM5P TRIM5B TRIM5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XITRIM5N TRIM5B TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XICODE0P CODE0B CODE0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XICODE0N CODE0B CODE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XICODE1P CODE1B CODE1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XICODE1N CODE1B CODE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XICODE2P CODE2B CODE2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XICODE2N CODE2B CODE2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XICODE3P CODE3B CODE3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XICODE3N CODE3B CODE3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XICODE4P CODE4B CODE4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XICODE4N CODE4B CODE4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* trim base, 96 LSB, s(0) 0.75
* Units of 0.5/2 um fingers, two in parallel twice in series, as the reference's,
* so that three quarters of the midscale current track IREF over corners.
XTB1A B1 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=2  ; unit, 64 LSB
XTB1B SUM VBP B1 VDD sg13_lv_pmos w=1u l=2u ng=2
XTB2A B2 VBP VDD VDD sg13_lv_pmos w=1u l=2u ng=2  ; two units in series, 32 LSB
XTB2B B3 VBP B2 VDD sg13_lv_pmos w=1u l=2u ng=2
XTB2C B4 VBP B3 VDD sg13_lv_pmos w=1u l=2u ng=2
XTB2D SUM VBP B4 VDD sg13_lv_pmos w=1u l=2u ng=2
* trim ladder, M-2M of units
* one composite unit from VDD, split in halves at each node, exact for matched units
* Bits 5 and 4 build each unit from nine: three in series of three 1 um
* fingers, the unit's W/L at nine times its area. One-unit sections gave a
* middle step of up to 2.2 LSB over 12 mismatch samples at tt.
* trim bit 5, 32 LSB
XT5A1 M5A VBP VDD VDD sg13_lv_pmos w=3u l=4u ng=3  ; 2M branch, two composite units
XT5A2 M5B VBP M5A VDD sg13_lv_pmos w=3u l=4u ng=3
XT5A3 M5 VBP M5B VDD sg13_lv_pmos w=3u l=4u ng=3
XT5B1 L5A VBP M5 VDD sg13_lv_pmos w=3u l=4u ng=3
XT5B2 L5B VBP L5A VDD sg13_lv_pmos w=3u l=4u ng=3
XT5B3 L5 VBP L5B VDD sg13_lv_pmos w=3u l=4u ng=3
XS5A SUM TRIM5B L5 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to the sum
XS5B VSS TRIM5 L5 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to ground, keeps the ladder still
XR5A1 A5A VBP VDD VDD sg13_lv_pmos w=3u l=4u ng=3  ; M series, one composite unit
XR5A2 A5B VBP A5A VDD sg13_lv_pmos w=3u l=4u ng=3
XR5A3 A4 VBP A5B VDD sg13_lv_pmos w=3u l=4u ng=3
* trim bit 4, 16 LSB
XT4A1 M4A VBP A4 VDD sg13_lv_pmos w=3u l=4u ng=3  ; 2M branch, two composite units
XT4A2 M4B VBP M4A VDD sg13_lv_pmos w=3u l=4u ng=3
XT4A3 M4 VBP M4B VDD sg13_lv_pmos w=3u l=4u ng=3
XT4B1 L4A VBP M4 VDD sg13_lv_pmos w=3u l=4u ng=3
XT4B2 L4B VBP L4A VDD sg13_lv_pmos w=3u l=4u ng=3
XT4B3 L4 VBP L4B VDD sg13_lv_pmos w=3u l=4u ng=3
XS4A SUM TRIM4B L4 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to the sum
XS4B VSS TRIM4 L4 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to ground, keeps the ladder still
XR4A1 A4A VBP A4 VDD sg13_lv_pmos w=3u l=4u ng=3  ; M series, one composite unit
XR4A2 A4B VBP A4A VDD sg13_lv_pmos w=3u l=4u ng=3
XR4A3 A3 VBP A4B VDD sg13_lv_pmos w=3u l=4u ng=3
* trim bit 3, 8 LSB
XT3A M3 VBP A3 VDD sg13_lv_pmos w=1u l=4u ng=1  ; 2M branch
XT3B L3 VBP M3 VDD sg13_lv_pmos w=1u l=4u ng=1
XS3A SUM TRIM3B L3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to the sum
XS3B VSS TRIM3 L3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to ground, keeps the ladder still
XR3 A2 VBP A3 VDD sg13_lv_pmos w=1u l=4u ng=1  ; M series unit
* trim bit 2, 4 LSB
XT2A M2 VBP A2 VDD sg13_lv_pmos w=1u l=4u ng=1  ; 2M branch
XT2B L2 VBP M2 VDD sg13_lv_pmos w=1u l=4u ng=1
XS2A SUM TRIM2B L2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to the sum
XS2B VSS TRIM2 L2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to ground, keeps the ladder still
XR2 A1 VBP A2 VDD sg13_lv_pmos w=1u l=4u ng=1  ; M series unit
* trim bit 1, 2 LSB
XT1A M1 VBP A1 VDD sg13_lv_pmos w=1u l=4u ng=1  ; 2M branch
XT1B L1 VBP M1 VDD sg13_lv_pmos w=1u l=4u ng=1
XS1A SUM TRIM1B L1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to the sum
XS1B VSS TRIM1 L1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to ground, keeps the ladder still
XR1 A0 VBP A1 VDD sg13_lv_pmos w=1u l=4u ng=1  ; M series unit
* trim bit 0, 1 LSB
XT0A M0 VBP A0 VDD sg13_lv_pmos w=1u l=4u ng=1  ; 2M branch
XT0B L0 VBP M0 VDD sg13_lv_pmos w=1u l=4u ng=1
XS0A SUM TRIM0B L0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to the sum
XS0B VSS TRIM0 L0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; steer to ground, keeps the ladder still
XTT1 M VBP A0 VDD sg13_lv_pmos w=1u l=4u ng=1  ; 2M termination, 1 LSB to ground
XTT2 VSS VBP M VDD sg13_lv_pmos w=1u l=4u ng=1
* sum diode and copy, 1:1, cascoded
* stacked diodes give the copy's bottom unit the diode's V_DS, NMOS units gain 20 % from 0.3 to 0.8 V
XND1 NS NS VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; 2 units at 250 nA x s
XNT1 SUM SUM NS VSS sg13_lv_nmos w=1u l=4u ng=1  ; cascode diode, same units
XND2 NS NS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XNT2 SUM SUM NS VSS sg13_lv_nmos w=1u l=4u ng=1
XNC1 NC NS VSS VSS sg13_lv_nmos w=1u l=4u ng=1  ; 2 units, 1:1 with the sum
XNCT1 VBT SUM NC VSS sg13_lv_nmos w=1u l=4u ng=1
XNC2 NC NS VSS VSS sg13_lv_nmos w=1u l=4u ng=1
XNCT2 VBT SUM NC VSS sg13_lv_nmos w=1u l=4u ng=1
* master diode
XMM1 MA VBT VDD VDD sg13_lv_pmos w=1u l=4u ng=1  ; 2 units, 250 nA x s halves the settling
XMM2 MA VBT VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMMC VBT VCASP MA VDD sg13_lv_pmos w=2u l=1u ng=2  ; 1 um fingers at 125 nA, as the threshold cascodes
* threshold bit 0, 1 unit
XU0 P0 VBT VDD VDD sg13_lv_pmos w=1u l=4u ng=1  ; unit of 125 nA in one device
XC0 X CG0 P0 VDD sg13_lv_pmos w=1u l=1u ng=1  ; 125 nA a 1 um finger, density of the reference cascode
XG0N VCASP CODE0 CG0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG0P VCASP CODE0B CG0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XG0U CG0 CODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; off pull-up
* threshold bit 1, 2 units
XU1 P1 VBT VDD VDD sg13_lv_pmos w=2u l=4u ng=2  ; 2 units of 125 nA in one device
XC1 X CG1 P1 VDD sg13_lv_pmos w=2u l=1u ng=2  ; 125 nA a 1 um finger, density of the reference cascode
XG1N VCASP CODE1 CG1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG1P VCASP CODE1B CG1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XG1U CG1 CODE1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; off pull-up
* threshold bit 2, 4 units
XU2 P2 VBT VDD VDD sg13_lv_pmos w=4u l=4u ng=4  ; 4 units of 125 nA in one device
XC2 X CG2 P2 VDD sg13_lv_pmos w=4u l=1u ng=4  ; 125 nA a 1 um finger, density of the reference cascode
XG2N VCASP CODE2 CG2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG2P VCASP CODE2B CG2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XG2U CG2 CODE2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; off pull-up
* threshold bit 3, 8 units
XU3 P3 VBT VDD VDD sg13_lv_pmos w=8u l=4u ng=8  ; 8 units of 125 nA in one device
XC3 X CG3 P3 VDD sg13_lv_pmos w=8u l=1u ng=8  ; 125 nA a 1 um finger, density of the reference cascode
XG3N VCASP CODE3 CG3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG3P VCASP CODE3B CG3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XG3U CG3 CODE3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; off pull-up
* threshold bit 4, 16 units
XU4 P4 VBT VDD VDD sg13_lv_pmos w=16u l=4u ng=16  ; 16 units of 125 nA in one device
XC4 X CG4 P4 VDD sg13_lv_pmos w=16u l=1u ng=16  ; 125 nA a 1 um finger, density of the reference cascode
XG4N VCASP CODE4 CG4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XG4P VCASP CODE4B CG4 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XG4U CG4 CODE4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; off pull-up
* master gate line across the threshold units, estimate
XCVBT VBT VSS cparasitic c=20f

* replica master, 1:1 with the sum
* Its own line keeps the replica's 124 um2 of gate off VBT.
XNR NR NS VSS VSS sg13_lv_nmos w=2u l=4u ng=2  ; 2 units, 1:1 with the sum
XNRT VBR SUM NR VSS sg13_lv_nmos w=2u l=4u ng=2
XMR RA VBR VDD VDD sg13_lv_pmos w=2u l=4u ng=2  ; 2 units, as the threshold master
XMRC VBR VCASP RA VDD sg13_lv_pmos w=2u l=1u ng=2  ; as the threshold master's cascode
XMRU VBR EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1  ; off pull-up, holds the replica units off in normal mode

* replica units, 125 nA x max(CODE, 1), built as the threshold bits
XRU0 R0 VBR VDD VDD sg13_lv_pmos w=1u l=4u ng=1  ; one unit, also at CODE 0
XRC0 VCASN RG0 R0 VDD sg13_lv_pmos w=1u l=1u ng=1  ; 125 nA a 1 um finger, as the threshold cascodes
XRU1 R1 VBR VDD VDD sg13_lv_pmos w=2u l=4u ng=2
XRC1 VCASN CG1 R1 VDD sg13_lv_pmos w=2u l=1u ng=2  ; shares the threshold bit's gate
XRU2 R2 VBR VDD VDD sg13_lv_pmos w=4u l=4u ng=4
XRC2 VCASN CG2 R2 VDD sg13_lv_pmos w=4u l=1u ng=4
XRU3 R3 VBR VDD VDD sg13_lv_pmos w=8u l=4u ng=8
XRC3 VCASN CG3 R3 VDD sg13_lv_pmos w=8u l=1u ng=8
XRU4 R4 VBR VDD VDD sg13_lv_pmos w=16u l=4u ng=16
XRC4 VCASN CG4 R4 VDD sg13_lv_pmos w=16u l=1u ng=16

* replica bit 0 gate, on at CODE0 and at CODE 0
* keeps the copy's cascode biased when no threshold unit is on
XRG0N VCASP CODE0 RG0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRZ1 RG0 CODE1B RZ1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  ; to VCASP while the upper bits are low
XRZ2 RZ1 CODE2B RZ2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRZ3 RZ2 CODE3B RZ3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRZ4 RZ3 CODE4B VCASP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRU0A RU CODE0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1  ; off pull-up, CODE0 low and an upper bit high
XRU0B RG0 CODE1B RU VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRU0C RG0 CODE2B RU VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRU0D RG0 CODE3B RU VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XRU0E RG0 CODE4B RU VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* replica of one sense unit under one copy cascode
* Carries the copy's current at the threshold, so VCASN puts COPY near the V_SNS
* of the threshold at every code. The copy's cascode sits at 0.5 V more V_DS than
* this diode-connected one and needs less V_GS, so COPY still lies 13 mV above
* V_SNS at code 1 at tt and 23 mV at ff_hot.
XRN VCASN VCASN REP VSS sg13_lv_nmos w=16u l=1u ng=2  ; the copy cascode
XRSB REP REP REPM VSS sg13_lv_nmos w=16u l=2u ng=1  ; one sense unit
XRSA REPM REP VSS VSS sg13_lv_nmos w=8u l=4u ng=1
.ends hemtrip_dac
