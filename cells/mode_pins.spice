* Touwave mode pins: two inverters on each of enable, low_gain and fast_settle

* The first inverter keeps each pin to one small gate. The second drives the
* switches of both halves, about 60 fF on lg_b, so both polarities of every
* pin switch within a few hundred ps of each other.
.subckt mode_pins enable low_gain fast_settle en en_b lg lg_b fs fs_b vdd vss

* enable
xenbn en_b enable vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xenbp en_b enable vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xenn en en_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xenp en en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* low_gain
xlgbn lg_b low_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xlgbp lg_b low_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xlgn lg lg_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlgp lg lg_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* fast_settle
xfsbn fs_b fast_settle vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xfsbp fs_b fast_settle vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xfsn fs fs_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xfsp fs fs_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends mode_pins
