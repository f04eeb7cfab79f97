Touwave off bench: supply current after enable falls
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* others = 1 holds low_gain and fast_settle high through the power-down
.param others=0
.param tfall=100n

vdd vdd 0 {vdd}
* the chip's own ESD rail, so the pad diodes' leakage stays out of the IP's current
vesd vesd 0 {vdd}
vlo vlo 0 {vdd}
vsrc emf 0 dc 0
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vesd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* pins through 1 kohm, enable falling in 100 ps
venable enabledrive 0 pwl(0 {vdd} {tfall} {vdd} {tfall+100p} 0)
renable enabledrive enable 1k
eothers othersdrive 0 vdd 0 {others}
rlow othersdrive low_gain 1k
rfast othersdrive fast_settle 1k
* carries tfall into the control block
vtfall tfall 0 {tfall}

.save i(vdd) v(tfall)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 3 us after enable falls, in at most 5 ns steps
op
let stop = 3u + v(tfall)
tran 100p $&stop 0 5n
let off_steps = length(time)
print off_steps
let idd = -i(vdd)
let tfall_s = v(tfall)
wrdata off.txt idd tfall_s
.endc
.end
