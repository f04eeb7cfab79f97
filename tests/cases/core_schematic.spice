* two-level core in the schematic's form
.subckt half in d1 ib1 vdd vss
xm1a d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xrf d1 nf vss rppd w=5u l=9.7u
xcf nf g1 cap_cmim w=30u l=30u
xrb1 ib1 g1 vss rhigh w=0.5u l=4.5u
xmb1 ib1 ib1 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=3
.ends half
.subckt touwave_core inp d1p vdd vss
xhp inp d1p ib1p vdd vss half
xo1p ib1p vgp vdd vdd sg13_lv_pmos w=20u l=1u
+ ng=2
.ends touwave_core
