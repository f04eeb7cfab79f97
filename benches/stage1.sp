Touwave stage-1 sizing bench: M1 width and current against S11, NF and power
.include ../cells/ind_q10.spice
.include fixtures.spice

* One half, single-ended, from a 50 ohm source: the input network, stage 1
* as drawn in lna_half but with M1's width and current as parameters, and
* stage 2's input as its load. M1's current is set through its replica by an
* ideal bench current source scaled with the width.
.param wm1=225u id1=4.6m

vdd vdd 0 {vdd}
vsrc emf 0 dc 0 ac 1
rs emf pkg 50 noisy=0
lbw pkg bw 1n
rbw bw in 0.1
cpad in 0 40f
xesdvdd vdd in 0 diodevdd_2kv
xesdvss vdd in 0 diodevss_2kv

* stage 1
xcin in g1 cap_cmim w=50u l=50u
xm1a d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1b d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1c d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1d d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1e d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1f d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1g d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1h d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1i d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xm1j d1 g1 0 0 sg13_lv_nmos w={wm1/10} l=0.13u ng=5 rfmode=1
xrf d1 nf 0 rppd w=5u l=9.7u
xcf nf g1 cap_cmim w=30u l=30u
xr1 d1 vdd 0 rppd w=2u l=3.5u
xl1 vdd d1 0 ind_q10 l=8n
xrb1 ib1 g1 0 rhigh w=0.5u l=9u
xmb1 ib1 ib1 0 0 sg13_lv_nmos w={wm1*0.06} l=0.13u ng=3
xcb1 ib1 0 cap_cmim w=30u l=30u
* replica current for the wanted M1 current, less the usual mirror error
ib1 vdd ib1 {id1*0.06/1.15}

* stage-2 input as the load
xcc2 d1 g2 cap_cmim w=38u l=38u
xrb2 vb2 g2 0 rppd w=1u l=1.9u
vb2 vb2 0 0.58
xm2a vdd g2 0 0 sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=1

.control
set num_threads=1
set sqrnoise
foreach width 150u 190u 225u 270u
  foreach current 3.5m 4.6m 5.5m 6.5m
    alterparam wm1 = $width
    alterparam id1 = $current
    reset
    op
    let m1_ma = 1000*i(l.xl1.l1)
    let power_mw = -1000*v(vdd)*i(vdd)
    echo "point w=$width id=$current"
    print m1_ma power_mw
    ac lin 35 3.1g 4.8g
    let s11 = db(2*v(pkg)/v(emf) - 1)
    let s11_max = vecmax(s11)
    let gain_d1 = vecmin(db(v(d1)/v(pkg)))
    print s11_max gain_d1
    noise v(d1) vsrc lin 18 3.1g 4.8g
    setplot previous
    let nf = 10*log10(1 + inoise_spectrum/(4*1.380649e-23*290*50))
    let nf_max = vecmax(nf)
    print nf_max
    destroy all
  end
end
.endc
.end
