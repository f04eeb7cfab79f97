Touwave p1db bench: stepped amplitude sweep of a 4 GHz tone in one transient
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* low = 1 sweeps the low-gain mode. Each mode has seven powers of its own:
* the small-signal step, then steps up to its compression point and 2 dB
* past it (near -14 dBm in high gain, -2 dBm in low gain). High gain's
* second step sits on the -22 dBm limit, so an early compression still
* fails the row.
.param low=0

vdd vdd 0 {vdd}
vlo vlo 0 {vdd}
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins low={low}
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* The EMF steps through the available powers below, 2 ns (eight periods) a
* step. Each source in the series adds one step's rise in amplitude from its
* start, so every step begins in phase. Peak EMF = sqrt(0.8 mW ohm 10^(P/10)).
.param step=2n
.param a0={sqrt(0.8*10^(-40/10))}
.param a1={sqrt(0.8*10^((low > 0.5 ? -10 : -22)/10))}
.param a2={sqrt(0.8*10^((low > 0.5 ? -6 : -18)/10))}
.param a3={sqrt(0.8*10^((low > 0.5 ? -4 : -16)/10))}
.param a4={sqrt(0.8*10^((low > 0.5 ? -2 : -14)/10))}
.param a5={sqrt(0.8*10^((low > 0.5 ? 0 : -12)/10))}
.param a6={sqrt(0.8*10^((low > 0.5 ? 2 : -10)/10))}
vstep0 emf s1 dc 0 sin(0 {a0} 4g {0*step})
vstep1 s1 s2 dc 0 sin(0 {a1-a0} 4g {1*step})
vstep2 s2 s3 dc 0 sin(0 {a2-a1} 4g {2*step})
vstep3 s3 s4 dc 0 sin(0 {a3-a2} 4g {3*step})
vstep4 s4 s5 dc 0 sin(0 {a4-a3} 4g {4*step})
vstep5 s5 s6 dc 0 sin(0 {a5-a4} 4g {5*step})
vstep6 s6 0 dc 0 sin(0 {a6-a5} 4g {6*step})

* only what the figures need, to keep the extracted runs small
.save v(emf) v(pkgp) v(pkgn) v(outp) v(outn)

* reltol=1e-3 runs in two thirds of the time of 1e-4 on the extraction and
* moves the compression point by 0.01 dB
.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 4p 14n 0 4p
let p1db_steps = length(time)
print p1db_steps
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata p1db.txt emf pkgd outd
.endc
.end
