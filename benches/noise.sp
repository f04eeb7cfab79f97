Touwave noise bench: noise figure at the pkg nodes from .noise
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* low = 1 runs the low-gain mode
.param low=0

vdd vdd 0 {vdd}
vlo vlo 0 {vdd}
vsrc emf 0 dc 0 ac 1
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins low={low}
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
op

* band, referred to the EMF of the 100 ohm source
noise v(outp,outn) vsrc lin 35 3.1g 4.8g
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum

* contributions at the band edges and centre; a one-point run leaves its
* spectrum as the current plot
noise v(outp,outn) vsrc lin 1 3.1g 3.1g 1
print all > contrib_3g1.txt
noise v(outp,outn) vsrc lin 1 4.0g 4.0g 1
print all > contrib_4g0.txt
noise v(outp,outn) vsrc lin 1 4.8g 4.8g 1
print all > contrib_4g8.txt
.endc
.end
