* mode devices of the core in the extraction's flat form: the low-gain
* feedback switch and resistor, a stage-1 load switch, the low_gain
* inverter, an ib pull-down and the RB1 bypass
.subckt touwave_core d1p vdd vss low_gain
X0 d1p xhp_g1 vss vss sg13_lv_nmos w=4.5u l=0.13u rfmode=1
X1 xhp_fbs lg_b d1p vdd sg13_lv_pmos w=2u l=0.13u
X2 xhp_fbs xhp_nf vss rppd w=4u l=3u
X3 xhp_lgs lg vss vss sg13_lv_nmos w=5u l=0.13u
X4 lg_b low_gain vdd vdd sg13_lv_pmos w=1u l=0.13u
X5 ib1p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u
X6 xhp_g1 fs_b ib1p vdd sg13_lv_pmos w=1u l=0.13u
X7 ib1p xbias_vgp vdd vdd sg13_lv_pmos w=10u l=1u
.ends touwave_core
