Touwave wake-up bench: enable rising from power-down, six stage currents and a tone at the deadline
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* fast_settle rises with enable and falls tfast later
.param trise=100n tfast=300n
* the tone window closes at the 1 us deadline: 20 ns of tone, the last 10 measured
.param tone_start={trise+1u-20n} tone_stop={trise+1u}

* dc values give the started operating point, the pwl the wake-up from off
vdd vdd 0 {vdd}
vlo vlo 0 {vdd}
venable enabledrive 0 dc {vdd} pwl(0 0 {trise} 0 {trise+100p} {vdd})
renable enabledrive enable 1k
vfast fastdrive 0 dc 0 pwl(0 0 {trise} 0 {trise+100p} {vdd} {trise+tfast} {vdd} {trise+tfast+100p} 0)
rfast fastdrive fast_settle 1k
rlow low_gain 0 1k
* -40 dBm available from 100 ohm is 8.944 mV peak EMF; the second source
* cancels the first after 80 whole periods, so the steps grow again
vsrc emf emfstop dc 0 ac 1 sin(0 8.944m 4g {tone_start})
vstop emfstop 0 dc 0 sin(0 -8.944m 4g {tone_stop})
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load
* carry the times into the control block
vtrise trise 0 {trise}
vtonestart tonestart 0 {tone_start}
vtone tonestop 0 {tone_stop}

.save v(emf) v(pkgp) v(pkgn) v(outp) v(outn) v(vdd) v(trise) v(tonestart) v(tonestop)
+ i(l.xtanks.xl1p.l1) i(l.xtanks.xl1n.l1) i(l.xtanks.xl2p.l1) i(l.xtanks.xl2n.l1)
+ v(xcore.xhp.d3) v(xcore.xhn.d3)

* The tone is resolved by the truncation-error control, made strict with
* trtol=1, as in the function bench.
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* started operating point: the currents' targets and the final 4 GHz gain
op
let i1p = i(l.xtanks.xl1p.l1)
let i1n = i(l.xtanks.xl1n.l1)
let i2p = i(l.xtanks.xl2p.l1)
let i2n = i(l.xtanks.xl2n.l1)
let v3p = v(vdd) - v(xcore.xhp.d3)
let v3n = v(vdd) - v(xcore.xhn.d3)
let trise_s = v(trise)
let tone_start_s = v(tonestart)
let tone_stop_s = v(tonestop)
wrdata started.txt trise_s tone_start_s tone_stop_s i1p i1n i2p i2n v3p v3n
ac lin 1 4g 4g
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata final.txt emf pkgd outd

* wake-up and 1 us after the deadline, in at most 2 ns steps
tran 50p 2.1u 0 2n
let wakeup_steps = length(time)
print wakeup_steps
let i1p = i(l.xtanks.xl1p.l1)
let i1n = i(l.xtanks.xl1n.l1)
let i2p = i(l.xtanks.xl2p.l1)
let i2n = i(l.xtanks.xl2n.l1)
let v3p = v(vdd) - v(xcore.xhp.d3)
let v3n = v(vdd) - v(xcore.xhn.d3)
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata wakeup.txt i1p i1n i2p i2n v3p v3n emf pkgd outd
.endc
.end
