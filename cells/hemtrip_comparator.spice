* Hemtrip current comparator
* X is judged against REF, an inverter replica a little above VDD/2, so the trip sits
* mid-way between the copy's and the DAC's saturation limits at every corner and X travels
* the least distance after a SAR step. X drives only one gate: no path back onto X.
.subckt hemtrip_comparator VDD VSS X VBP VBN EN CMP
* X pulled high while the bias is off
* long gate: 22 pA off-leakage into X at ff_hot
XPX X EN VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1

* replica reference, REF 0.57 to 0.80 V, 0.3 uA at ff_hot
XRP REF REF VDD VDD sg13_lv_pmos w=2u l=20u ng=1
XRN REF REF RSW VSS sg13_lv_nmos w=0.15u l=40u ng=1
* cuts the replica current while EN is low
XRS RSW EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* input pair, 0.5 um2: 11 fF at X with Miller
* two fingers each, drawn as A B B A between dummies
XNA O1 X TAIL VSS sg13_lv_nmos w=1u l=0.5u ng=2
XNB MIR REF TAIL VSS sg13_lv_nmos w=1u l=0.5u ng=2
XDNL VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1  ; dummy finger at each end
XDNR VSS VSS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* tail, one NMOS unit, 125 nA
XNT TAIL VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* mirror load, long for gain, drawn as the input pair
XPA O1 MIR VDD VDD sg13_lv_pmos w=1u l=2u ng=2
XPB MIR MIR VDD VDD sg13_lv_pmos w=1u l=2u ng=2
XDPL VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1  ; dummy finger at each end
XDPR VDD VDD VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1

* second stage: O1 low sits near TAIL, restore to rails
* V_SG 0.5 V with X at the DAC limit still beats 125 nA
XP2 O2 O1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1
* load, one NMOS unit, 125 nA
XN2 O2 VBN VSS VSS sg13_lv_nmos w=1u l=4u ng=1
* O2 high, so CMP low, while EN is low
XPO O2 EN VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1

* Schmitt trigger, l=0.5u limits crowbar current
XS1 SP O2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XS2 SCH O2 SP VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XS3 SP SCH VSS VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XS4 SCH O2 SN VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XS5 SN O2 VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
XS6 SN SCH VDD VSS sg13_lv_nmos w=0.15u l=0.5u ng=1
* Gate capacitors on the inner nodes. Keep them: with device capacitance alone
* the loop switched in picoseconds and ngspice stopped with 'timestep too small'
* at the flip. SP stays above an NMOS threshold and SN a PMOS threshold below
* VDD, so both capacitors stay in inversion.
XCSP VSS SP VSS VSS sg13_lv_nmos w=1u l=0.8u ng=1  ; 10 fF in inversion
XCSN VDD SN VDD VDD sg13_lv_pmos w=1u l=0.8u ng=1  ; 10 fF in inversion

* output buffer, minimum first stage
XB1P BUF SCH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XB1N BUF SCH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* drives 20 fF and a buf_1 input, 1 ns edges
XB2P CMP BUF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XB2N CMP BUF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends hemtrip_comparator
