Touwave p1db bench: stepped amplitude sweep of a 4 GHz tone in one transient
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* low = 1 sweeps the low-gain mode. High gain compresses near -15 dBm, so
* its sweep stops after the -8 dBm step and saves a third of the steps.
.param low=0
.param tstop={low > 0.5 ? 40n : 27.5n}

vdd vdd 0 {vdd}
vlo vlo 0 {vdd}
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins low={low}
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* The EMF steps through the available powers below, 2.5 ns (ten periods) a
* step. Each source in the series adds one step's rise in amplitude from its
* start, so every step begins in phase. Peak EMF = sqrt(0.8 mW ohm 10^(P/10)).
.param step=2.5n
.param a0={sqrt(0.8*10^(-40/10))}
.param a1={sqrt(0.8*10^(-30/10))}
.param a2={sqrt(0.8*10^(-26/10))}
.param a3={sqrt(0.8*10^(-22/10))}
.param a4={sqrt(0.8*10^(-20/10))}
.param a5={sqrt(0.8*10^(-18/10))}
.param a6={sqrt(0.8*10^(-16/10))}
.param a7={sqrt(0.8*10^(-14/10))}
.param a8={sqrt(0.8*10^(-12/10))}
.param a9={sqrt(0.8*10^(-10/10))}
.param a10={sqrt(0.8*10^(-8/10))}
.param a11={sqrt(0.8*10^(-6/10))}
.param a12={sqrt(0.8*10^(-4/10))}
.param a13={sqrt(0.8*10^(-2/10))}
.param a14={sqrt(0.8*10^(0/10))}
.param a15={sqrt(0.8*10^(2/10))}
vstep0 emf s1 dc 0 sin(0 {a0} 4g {0*step})
vstep1 s1 s2 dc 0 sin(0 {a1-a0} 4g {1*step})
vstep2 s2 s3 dc 0 sin(0 {a2-a1} 4g {2*step})
vstep3 s3 s4 dc 0 sin(0 {a3-a2} 4g {3*step})
vstep4 s4 s5 dc 0 sin(0 {a4-a3} 4g {4*step})
vstep5 s5 s6 dc 0 sin(0 {a5-a4} 4g {5*step})
vstep6 s6 s7 dc 0 sin(0 {a6-a5} 4g {6*step})
vstep7 s7 s8 dc 0 sin(0 {a7-a6} 4g {7*step})
vstep8 s8 s9 dc 0 sin(0 {a8-a7} 4g {8*step})
vstep9 s9 s10 dc 0 sin(0 {a9-a8} 4g {9*step})
vstep10 s10 s11 dc 0 sin(0 {a10-a9} 4g {10*step})
vstep11 s11 s12 dc 0 sin(0 {a11-a10} 4g {11*step})
vstep12 s12 s13 dc 0 sin(0 {a12-a11} 4g {12*step})
vstep13 s13 s14 dc 0 sin(0 {a13-a12} 4g {13*step})
vstep14 s14 s15 dc 0 sin(0 {a14-a13} 4g {14*step})
vstep15 s15 0 dc 0 sin(0 {a15-a14} 4g {15*step})

* only what the figures need, to keep the extracted runs small
.save v(emf) v(pkgp) v(pkgn) v(outp) v(outn) v(tstop)
vtstop tstop 0 {tstop}

* reltol=1e-3 runs in two thirds of the time of 1e-4 on the extraction and
* moves the compression point by 0.01 dB
.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let tstop_s = v(tstop)
set tstop = $&tstop_s
tran 4p $tstop 0 4p
let p1db_steps = length(time)
print p1db_steps
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata p1db.txt emf pkgd outd
.endc
.end
