Touwave power bench: supply power after power-up from 0 V
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice

vdd vdd 0 pwl(0 0 100n {vdd})
vlo vlo 0 {vdd}
vsrc emf 0 dc 0
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* only what the figures need, to keep the extracted runs small
.save i(vdd) v(vdd)

.option method=gear reltol=1e-4
.control
set num_threads=1

* 3 us in at most 2 ns steps
tran 2n 3u 0 2n
meas tran supply_a avg i(vdd) from=2.9u to=3u
meas tran supply_v avg v(vdd) from=2.9u to=3u
let power_mw = -supply_a*supply_v*1000
let idd_ma = -supply_a*1000
print power_mw idd_ma
.endc
.end
