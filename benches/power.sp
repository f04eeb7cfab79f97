Touwave power bench: supply power after power-up from 0 V, in high and then low gain
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice

vdd vdd 0 pwl(0 0 100n {vdd})
vlo vlo 0 {vdd}
vsrc emf 0 dc 0
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* mode pins through 1 kohm, enable on vdd so the IP starts with the ramp, and
* low_gain rising after the high-gain reading
renable vdd enable 1k
rfast fast_settle 0 1k
vlg lgdrive 0 pwl(0 0 3.05u 0 3.0501u {vdd})
rlg lgdrive low_gain 1k

* only what the figures need, to keep the extracted runs small
.save i(vdd) v(vdd)

.option method=gear reltol=1e-4
.control
set num_threads=1

* high gain up to 3 us, low gain after 3.05 us, in at most 2 ns steps
tran 2n 3.5u 0 2n
meas tran supply_a avg i(vdd) from=2.9u to=3u
meas tran supply_v avg v(vdd) from=2.9u to=3u
let power_mw = -supply_a*supply_v*1000
let idd_ma = -supply_a*1000
print power_mw idd_ma

meas tran lg_supply_a avg i(vdd) from=3.4u to=3.5u
meas tran lg_supply_v avg v(vdd) from=3.4u to=3.5u
let lg_power_mw = -lg_supply_a*lg_supply_v*1000
print lg_power_mw

* Neither low-gain branch carries DC, so the two powers differ only in the
* solver's error. The ratio is rounded to 1e-4, what reltol resolves.
let lg_power_ratio = floor(lg_power_mw/power_mw*1e4 + 0.5)/1e4
print lg_power_ratio
.endc
.end
