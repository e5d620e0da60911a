* Chip reference at the IREF pin, a cascoded NMOS sink of 500 nA

* Mismatch is off in these devices, so a mismatch run varies only the sensor.
* The sink's own output resistance, 0.6 to 0.7 Gohm, stands for the reference's.
ireference 0 reference_in 500n
icascode 0 reference_cascode 500n
XMRCB reference_cascode reference_cascode vss vss sg13_lv_nmos w=0.3u l=10u ng=1 mm_ok=0  ; cascode gate 0.46 to 0.56 V
XMRIC reference_in reference_cascode reference_x vss sg13_lv_nmos w=10u l=10u ng=1 mm_ok=0  ; weak inversion, saturated input cascode
XMRIB reference_x reference_in vss vss sg13_lv_nmos w=0.5u l=10u ng=1 mm_ok=0
XMROC iref reference_cascode reference_y vss sg13_lv_nmos w=10u l=10u ng=1 mm_ok=0
XMROB reference_y reference_in vss vss sg13_lv_nmos w=0.5u l=10u ng=1 mm_ok=0  ; V_DS 0.29 V, pin above 0.4 V keeps 500 nA
creference iref vss 1p
* the input's own wiring; with gate capacitance alone the comparator testbench
* stopped with 'timestep too small' on this node at sf_cold
creference_in reference_in vss 100f
