* Touwave bias reference: constant-gm beta multiplier, start-up, six outputs

* The loop holds gm of MN1 near 1/RREF. Every replica diode in the halves
* is fed from it, so each stage's gm follows the same rppd as its load.
.subckt bias_ref ib1p ib1n ib2p ib2n ib3p ib3n en en_b vdd vss

* core pair, MN2 four times MN1 as separate instances
* l = 1 um keeps the Vds difference between the two branches small
xmn1 n1 n1 vss vss sg13_lv_nmos w=4u l=1u ng=1
xmn2a vgp n1 ns vss sg13_lv_nmos w=4u l=1u ng=1
xmn2b vgp n1 ns vss sg13_lv_nmos w=4u l=1u ng=1
xmn2c vgp n1 ns vss sg13_lv_nmos w=4u l=1u ng=1
xmn2d vgp n1 ns vss sg13_lv_nmos w=4u l=1u ng=1

* reference resistor, the rppd every gain-setting resistor uses
xrref ns vss vss rppd w=1u l=19.5u

* pMOS mirror, 20 uA a branch in two 10 uA units
* the 10 um unit keeps Vsd(sat) near 0.15 V, since an output sees only
* vdd less its diode (0.28 V at 1.08 V with a 0.8 V diode)
xmp1 n1 vgp vdd vdd sg13_lv_pmos w=20u l=1u ng=2
xmp2 vgp vgp vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* holds the pMOS gates to vdd, so supply ripple does not reach the outputs
xcgp vgp vdd cap_cmim w=40u l=40u

* start-up: XPW pulls stb high while the loop is off, and XINJ then pulls
* vgp down until MN1 conducts and XSENSE releases stb. XPW's gate is en_b,
* so with enable low it draws nothing and stb is held low.
xpw stb en_b vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1
xsense stb n1 vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* Source on vss for full drive at wake-up: with its source on n1 the MN1
* diode held its Vgs near threshold, and vgp took 0.4 us to come down at
* ss_cold. Once the loop runs, XSENSE holds stb within 20 mV of vss.
xinj vgp stb vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* outputs in 10 uA units of the mirror
xo1p ib1p vgp vdd vdd sg13_lv_pmos w=220u l=1u ng=22
xo1n ib1n vgp vdd vdd sg13_lv_pmos w=220u l=1u ng=22
xo2p ib2p vgp vdd vdd sg13_lv_pmos w=110u l=1u ng=11
xo2n ib2n vgp vdd vdd sg13_lv_pmos w=110u l=1u ng=11
xo3p ib3p vgp vdd vdd sg13_lv_pmos w=170u l=1u ng=17
xo3n ib3n vgp vdd vdd sg13_lv_pmos w=170u l=1u ng=17

* power-down: loop held at its zero-current state, start-up held off
* XOFFVGP lifts vgp (about 10 pF) to vdd within one 16 ns clock, so that a
* short off resets the loop. At ss_hot 8 um gets within 2 mV of vdd, where
* 1 um left vgp at 0.70 V and the restart crept for 0.8 us.
xoffvgp vgp en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xoffn1 n1 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffstb stb en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias_ref
