Touwave gain-switching bench: low_gain edges both ways under a -40 dBm tone at 4 GHz
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* tone windows around each edge: from tpre before it to tsettle after it,
* and again from tfinal to tend after it for the final level. low_gain falls
* at the end of the first final window, so that window's burst runs on
* through the second edge. The output follows the tone's start within 2 ns.
.param tpre=2n tsettle=6n tfinal=40n tend=48n

* low_gain rises at tlow and falls at thigh
.param tlow=20n thigh={tlow+tend}

* A burst of whole periods at 4 GHz. The second source cancels the first at
* stop, so the steps can grow between bursts.
.subckt tone_burst a b start=0 stop=0
von a mid dc 0 sin(0 8.944m 4g {start})
voff mid b dc 0 sin(0 -8.944m 4g {stop})
* a sine sets no reliable breakpoint at its delay, so this corner 100 ps
* before the start (off the tone's period) brings the step down first
vmark mark 0 pwl(0 0 {start-100p} 0)
rmark mark 0 1k
.ends tone_burst

vdd vdd 0 {vdd}
vlo vlo 0 {vdd}

* mode pins through 1 kohm; the dc value of low_gain sets the mode of the op
* and ac runs, the pwl the two edges
venable enabledrive 0 {vdd}
renable enabledrive enable 1k
rfast fast_settle 0 1k
.param low=0
vlg lgdrive 0 dc {low*vdd} pwl(0 0 {tlow} 0 {tlow+100p} {vdd} {thigh} {vdd} {thigh+100p} 0)
rlg lgdrive low_gain 1k

* -40 dBm available from 100 ohm is 8.944 mV peak EMF, in three bursts
vac emf b1 dc 0 ac 1
xb1 b1 b2 tone_burst start={tlow-tpre} stop={tlow+tsettle}
xb2 b2 b3 tone_burst start={tlow+tfinal} stop={thigh+tsettle}
xb3 b3 0 tone_burst start={thigh+tfinal} stop={thigh+tend}
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* carry the times into the control block
vtlow tlow 0 {tlow}
vthigh thigh 0 {thigh}
vtpre tpre 0 {tpre}
vtsettle tsettle 0 {tsettle}
vtfinal tfinal 0 {tfinal}
vtend tend 0 {tend}

.save v(emf) v(pkgp) v(pkgn) v(outp) v(outn)
+ v(tlow) v(thigh) v(tpre) v(tsettle) v(tfinal) v(tend)

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* times, and the small-signal gain of high gain at 4 GHz
op
let tlow_s = v(tlow)
let thigh_s = v(thigh)
let tpre_s = v(tpre)
let tsettle_s = v(tsettle)
let tfinal_s = v(tfinal)
let tend_s = v(tend)
wrdata times.txt tlow_s thigh_s tpre_s tsettle_s tfinal_s tend_s
let tstop = thigh_s + tend_s
set tstop = $&tstop
ac lin 1 4g 4g
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata ac_high.txt emf pkgd outd

* both edges from the started operating point, in at most 2 ns steps
tran 5p $tstop 0 2n
let switch_steps = length(time)
print switch_steps
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata switch.txt emf pkgd outd

* small-signal gain of low gain from its own operating point
alterparam low=1
reset
op
ac lin 1 4g 4g
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata ac_low.txt emf pkgd outd
.endc
.end
