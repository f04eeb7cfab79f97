Touwave two-tone bench: third-order products of two -30 dBm tones near 4 GHz
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* -30 dBm available from 100 ohm for each tone is 28.28 mV peak EMF
vdd vdd 0 {vdd}
vlo vlo 0 {vdd}
vsrc emf tone2 dc 0 sin(0 28.284m 4g 0)
vtone2 tone2 0 dc 0 sin(0 28.284m 4.02g 0)
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* only what the figures need, to keep the extracted runs small
.save v(emf) v(outp) v(outn)

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 55n 0 5p
let emf = v(emf)
let outd = v(outp) - v(outn)
wrdata twotone.txt emf outd
.endc
.end
