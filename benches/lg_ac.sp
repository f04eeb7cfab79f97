Touwave low-gain ac bench: both modes, gain step, low-gain ripple, S11 and stage gains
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
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* mode pins, low_gain from its own source so the control block can step it
renable vdd enable 1k
.param low=0
vlg lgdrive 0 {low*vdd}
rlg lgdrive low_gain 1k
rfast fast_settle 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* high gain, then low gain from a new operating point
op
ac lin 69 3.1g 4.8g
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
let isrc = (v(xsrc.srcp) - v(pkgp))/50
wrdata ac_hg.txt emf pkgd outd isrc

alterparam low=1
reset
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
wrdata ac_lg.txt emf pkgd outd isrc g1 d1 g2 d2 g3 outs
.endc
.end
