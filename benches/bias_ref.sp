Touwave bias reference: output currents into the replica diodes, supply current, compliance
.include ../cells/bias_ref.spice
.include ../cells/mode_pins.spice

* reference loaded as in the core, each output through a 0 V sense source
vdd vdd 0 {vdd}
xref a1p a1n a2p a2n a3p a3n en en_b vdd 0 bias_ref
* enable through the core's own pin inverters, from 1 kohm
renable vdd enable 1k
xpins enable 0 0 en en_b lg lg_b fs fs_b vdd 0 mode_pins
v1p a1p d1p 0
v1n a1n d1n 0
v2p a2p d2p 0
v2n a2n d2n 0
v3p a3p d3p 0
v3n a3n d3n 0
xmb1p d1p d1p 0 0 sg13_lv_nmos w=13.5u l=0.13u ng=3
xmb1n d1n d1n 0 0 sg13_lv_nmos w=13.5u l=0.13u ng=3
xmb2p d2p d2p 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
xmb2n d2n d2n 0 0 sg13_lv_nmos w=5u l=0.13u ng=1
xmb3p d3p d3p 0 0 sg13_lv_nmos w=8u l=0.26u ng=4
xmb3n d3n d3n 0 0 sg13_lv_nmos w=8u l=0.26u ng=4

* second copy for the output compliance: ib1p held at a swept voltage
vddc vddc 0 {vdd}
xrefc c1p c1n c2p c2n c3p c3n enc enc_b vddc 0 bias_ref
renablec vddc enablec 1k
xpinsc enablec 0 0 enc enc_b lgc lgc_b fsc fsc_b vddc 0 mode_pins
vout c1p 0 0.6
vc1n c1n 0 0.6
vc2p c2p 0 0.6
vc2n c2n 0 0.6
vc3p c3p 0 0.6
vc3n c3n 0 0.6

.control
set num_threads=1

* started point: the supply is on from t = 0 in the operating point
op
let ib1p_ua = i(v1p)*1e6
let ib1n_ua = i(v1n)*1e6
let ib2p_ua = i(v2p)*1e6
let ib2n_ua = i(v2n)*1e6
let ib3p_ua = i(v3p)*1e6
let ib3n_ua = i(v3n)*1e6
let vd1_v = v(d1p)
let vd2_v = v(d2p)
let vd3_v = v(d3p)
let own_ua = (-i(vdd) - i(v1p) - i(v1n) - i(v2p) - i(v2n) - i(v3p) - i(v3n))*1e6
let ref_gm_us = @n.xref.xmn1.nsg13_lv_nmos[gm]*1e6
print ib1p_ua ib1n_ua ib2p_ua ib2n_ua ib3p_ua ib3n_ua own_ua ref_gm_us vd1_v vd2_v vd3_v

* ib1 over the replica diodes' range at every corner
dc vout 0.45 0.8 0.01
let iout = -i(vout)
meas dc iout_low find iout at=0.45
meas dc iout_high find iout at=0.8
meas dc iout_mid find iout at=0.6
let compliance_pct = 100*(iout_low - iout_high)/iout_mid
print compliance_pct
.endc
.end
