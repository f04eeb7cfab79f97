* Touwave bench fixtures: source network and mixer load

* 100 ohm differential source through a bench balun. The source resistors
* are noiseless so that the noise bench adds their 290 K noise by formula
* (an instance temp= on a resistor is offset by tnom in .noise).
.subckt tw_source emf pkgp pkgn vss
ebalp srcp vss emf vss 0.5
ebaln srcn vss emf vss -0.5
rsp srcp pkgp 50 noisy=0
rsn srcn pkgn 50 noisy=0
.ends tw_source

* Package side of the inputs: 1 nH bond wires from the pkg nodes, pad
* estimates and the kit's 2 kV ESD pair on each input
.subckt tw_input pkgp pkgn inp inn vdd vss

* bond wires
lbwp pkgp bwp 1n
rbwp bwp inp 0.1
lbwn pkgn bwn 1n
rbwn bwn inn 0.1

* pads, 40 fF estimate because the kit's bondpad model is empty
cpadp inp vss 40f
cpadn inn vss 40f

* ESD
xesdvddp vdd inp vss diodevdd_2kv
xesdvssp vdd inp vss diodevss_2kv
xesdvddn vdd inn vss diodevdd_2kv
xesdvssn vdd inn vss diodevss_2kv
.ends tw_input

* Mixer switch pair per side, held on from a quiet copy of vdd, each far end
* into 2 kohm of rppd to ground.
.subckt tw_mixer_load outp outn vlo vss
xswpa outp vlo ifpa vss sg13_lv_nmos w=4u l=0.13u
xswpb outp vlo ifpb vss sg13_lv_nmos w=4u l=0.13u
xswna outn vlo ifna vss sg13_lv_nmos w=4u l=0.13u
xswnb outn vlo ifnb vss sg13_lv_nmos w=4u l=0.13u
xrpa ifpa vss vss rppd w=1u l=7.5u
xrpb ifpb vss vss rppd w=1u l=7.5u
xrna ifna vss vss rppd w=1u l=7.5u
xrnb ifnb vss vss rppd w=1u l=7.5u
.ends tw_mixer_load

* Mode pins, each through 1 kohm as from a logic cell: enable on vdd, so the
* IP still starts with the supply ramp, fast_settle on vss, and low_gain at
* low times vdd (0 for high gain, 1 for low gain)
.subckt tw_pins enable low_gain fast_settle vdd vss low=0
renable vdd enable 1k
elow lowdrive vss vdd vss {low}
rlow lowdrive low_gain 1k
rfast fast_settle vss 1k
.ends tw_pins
