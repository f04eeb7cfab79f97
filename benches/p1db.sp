Touwave p1db bench: transient amplitude sweep of a 4 GHz tone
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

vdd vdd 0 {vdd}
vlo vlo 0 {vdd}
vsrc emf 0 dc 0 sin(0 8.944m 4g 0)
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins_hg
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* only what the figures need, to keep the extracted runs small
.save v(emf) v(pkgp) v(pkgn) v(outp) v(outn)

* reltol=1e-3 runs in two thirds of the time of 1e-4 on the extraction and
* moves the compression point by 0.01 dB
.option method=gear reltol=1e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* available power in dBm from 100 ohm; peak EMF = sqrt(0.8 mW ohm 10^(P/10))
foreach power -40 -30 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6
  let amplitude = sqrt(0.8*10^($power/10))
  alter @vsrc[sin] = [ 0 $&amplitude 4g 0 ]
  tran 4p 10n 0 4p
  let emf = v(emf)
  let pkgd = v(pkgp) - v(pkgn)
  let outd = v(outp) - v(outn)
  wrdata p1db_{$power}.txt emf pkgd outd
end
.endc
.end
