Touwave psr bench: 10 mV of supply ripple at 100 MHz against the differential output
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

vdd vdd 0 dc {vdd} ac 10m
vlo vlo 0 {vdd}
vsrc emf 0 dc 0 ac 0
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

.control
set num_threads=1
op

* ripple, one point at 100 MHz
ac lin 1 100meg 100meg
let psr_db = 20*log10(10m/mag(v(outp) - v(outn)))
let g3p_ripple_mv = 1000*mag(v(xcore.xhp.g3))
let g3n_ripple_mv = 1000*mag(v(xcore.xhn.g3))
print psr_db g3p_ripple_mv g3n_ripple_mv

* stage-3 gain of each half at 4 GHz, for the mismatch behind the ripple
alter vdd acmag=0
alter vsrc acmag=1
ac lin 1 4g 4g
let stage3p_gain = mag(v(outp)/v(xcore.xhp.g3))
let stage3n_gain = mag(v(outn)/v(xcore.xhn.g3))
let stage3_mismatch_pct = 200*(stage3p_gain - stage3n_gain)/(stage3p_gain + stage3n_gain)
print stage3p_gain stage3n_gain stage3_mismatch_pct
.endc
.end
