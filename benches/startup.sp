Touwave start-up bench: supply ramp from 0 V in {tramp}, then six stage currents
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

.param tramp=20n
* 5 ns steps at most, or 2000 across a slow ramp, which would otherwise
* take most of the bench's steps
.param tmax={max(5n, tramp/2000)}

* dc value for the started operating point, ramp for the transient
vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vlo vlo 0 {vdd}
* carry tramp and tmax into the control block
vtramp tramp 0 {tramp}
vtmax tmax 0 {tmax}
vsrc emf 0 dc 0
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* started operating point, the target of every current
op
let i1p = i(l.xtanks.xl1p.l1)
let i1n = i(l.xtanks.xl1n.l1)
let i2p = i(l.xtanks.xl2p.l1)
let i2n = i(l.xtanks.xl2n.l1)
let v3p = v(vdd) - v(xcore.xhp.d3)
let v3n = v(vdd) - v(xcore.xhn.d3)
let tramp_s = v(tramp)
wrdata started.txt tramp_s i1p i1n i2p i2n v3p v3n

* ramp and 4 us after it
let stop = 4u + v(tramp)
let tmax_s = v(tmax)
tran 5n $&stop 0 $&tmax_s
let startup_steps = length(time)
print startup_steps
let i1p = i(l.xtanks.xl1p.l1)
let i1n = i(l.xtanks.xl1n.l1)
let i2p = i(l.xtanks.xl2p.l1)
let i2n = i(l.xtanks.xl2n.l1)
let v3p = v(vdd) - v(xcore.xhp.d3)
let v3n = v(vdd) - v(xcore.xhn.d3)
wrdata startup.txt i1p i1n i2p i2n v3p v3n
.endc
.end
