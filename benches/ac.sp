Touwave ac bench: gain, ripple, S11 and stage gains at the pkg nodes
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

vdd vdd 0 {vdd}
vlo vlo 0 {vdd}
vsrc emf 0 dc 0 ac 1
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 69 3.1g 4.8g

let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
let isrc = (v(xsrc.srcp) - v(pkgp))/50
let g1 = v(xcore.xhp.g1)
let d1 = v(d1p)
let g2 = v(xcore.xhp.g2)
let d2 = v(d2p)
let g3 = v(xcore.xhp.g3)
let outs = v(outp)
wrdata ac.txt emf pkgd outd isrc g1 d1 g2 d2 g3 outs
.endc
.end
