Touwave wake-up bench: enable rising from power-down and after a one-clock off, six stage currents and a tone at each deadline
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* low = 1 runs the low-gain mode
.param low=0

* Full off: enable rises at trise from the DC off state. Short off: once
* the currents have settled, enable falls at tdrop for toff, one 62.4 MHz
* clock, and rises again. fast_settle rises with enable both times and falls
* tfast later.
.param trise=20n tfast=300n toff=16.03n
.param tdrop={trise+1.05u} trise2={tdrop+toff}
* a tone window closes at each 1 us deadline: 2 ns of lead, then 10 ns measured
.param tone_lead=2n tone_window=10n
.param tone_start={trise+1u-tone_lead-tone_window} tone_stop={trise+1u}
.param tone_start2={trise2+1u-tone_lead-tone_window} tone_stop2={trise2+1u}
.param tstop={trise2+1.2u}

* dc values give the started operating point, the pwl the two wake-ups
vdd vdd 0 {vdd}
vlo vlo 0 {vdd}
venable enabledrive 0 dc {vdd} pwl(0 0 {trise} 0 {trise+100p} {vdd}
+ {tdrop} {vdd} {tdrop+100p} 0 {trise2} 0 {trise2+100p} {vdd})
renable enabledrive enable 1k
vfast fastdrive 0 dc 0 pwl(0 0 {trise} 0 {trise+100p} {vdd} {trise+tfast} {vdd} {trise+tfast+100p} 0
+ {trise2} 0 {trise2+100p} {vdd} {trise2+tfast} {vdd} {trise2+tfast+100p} 0)
rfast fastdrive fast_settle 1k
vlow lowdrive 0 {low*vdd}
rlow lowdrive low_gain 1k

* -40 dBm available from 100 ohm is 8.944 mV peak EMF, in two bursts of
* whole periods; each second source cancels the first, so the steps grow
* again between bursts
vsrc emf b1 dc 0 ac 1 sin(0 8.944m 4g {tone_start})
vstop b1 b2 dc 0 sin(0 -8.944m 4g {tone_stop})
vsrc2 b2 b3 dc 0 sin(0 8.944m 4g {tone_start2})
vstop2 b3 0 dc 0 sin(0 -8.944m 4g {tone_stop2})
* A sine sets no reliable breakpoint at its delay: at the tt_mim_high
* crossing one 5 ns step ran over the short case's tone start and left
* 0.21 dB of error in its window (0.07 dB with this source). A corner 100 ps
* before each start brings the step down before the tone begins, off the
* tone's own period so the steps cannot alias with it.
vmark mark 0 pwl(0 0 {tone_start-100p} 0 {tone_start2-100p} 0)
rmark mark 0 1k
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* carry the times into the control block
vtrise trise 0 {trise}
vtdrop tdrop 0 {tdrop}
vtrise2 trise2 0 {trise2}
vtonestart tonestart 0 {tone_start}
vtonestop tonestop 0 {tone_stop}
vtonestart2 tonestart2 0 {tone_start2}
vtonestop2 tonestop2 0 {tone_stop2}
vtstop tstop 0 {tstop}

.save v(emf) v(pkgp) v(pkgn) v(outp) v(outn) v(vdd)
+ v(trise) v(tdrop) v(trise2) v(tonestart) v(tonestop) v(tonestart2) v(tonestop2) v(tstop)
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
let tdrop_s = v(tdrop)
let trise2_s = v(trise2)
let tone_start_s = v(tonestart)
let tone_stop_s = v(tonestop)
let tone_start2_s = v(tonestart2)
let tone_stop2_s = v(tonestop2)
let tstop = v(tstop)
set tstop = $&tstop
wrdata started.txt trise_s tdrop_s trise2_s tone_start_s tone_stop_s tone_start2_s tone_stop2_s i1p i1n i2p i2n v3p v3n
ac lin 1 4g 4g
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata final.txt emf pkgd outd

* both wake-ups, in at most 5 ns steps
tran 50p $tstop 0 5n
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
