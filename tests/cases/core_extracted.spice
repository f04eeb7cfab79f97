* the same core in the extraction's flat form
.subckt touwave_core inp d1p vdd vss
X0 d1p xhp_g1 vss vss sg13_lv_nmos w=4.5u l=0.13u rfmode=1
X1 vss xhp_g1 d1p vss sg13_lv_nmos w=4.5u l=0.13u rfmode=1
X2 xhp_nf d1p vss rppd w=5u l=9.7u
X3 ib1p xhp_g1 vss rhigh w=0.5u l=4.5u
X4 ib1p ib1p vss vss sg13_lv_nmos w=4.5u l=0.13u
X5 ib1p vgp vdd vdd sg13_lv_pmos w=10u l=1u
Cw0 xhp_g1 vss 1e-15
.ends touwave_core
