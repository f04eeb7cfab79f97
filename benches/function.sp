Touwave function bench: power-up from 0 V, then a -40 dBm tone at 4 GHz
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice

* -40 dBm available from 100 ohm is 8.944 mV peak EMF
.param tone_start=3u

vdd vdd 0 pwl(0 0 100n {vdd})
vlo vlo 0 {vdd}
vsrc emf 0 dc 0 sin(0 8.944m 4g {tone_start})
* a sine sets no reliable breakpoint at its delay, so this corner 100 ps
* before the start (off the tone's period) brings the step down first
vmark mark 0 pwl(0 0 {tone_start-100p} 0)
rmark mark 0 1k
xsrc emf pkgp pkgn 0 tw_source
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks
xload outp outn vlo 0 tw_mixer_load

* ngspice cannot shrink the largest step in mid-run, so the power-up runs at
* up to 2 ns and the tone is resolved by the truncation-error control, made
* strict with trtol=1 (within 0.05 dB of a 4 ps fixed-step run).
* only what the figures need, to keep the extracted runs small
.save v(emf) v(pkgp) v(pkgn) v(outp) v(outn)

.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 3.02u 0 2n
let function_steps = length(time)
print function_steps
let emf = v(emf)
let pkgd = v(pkgp) - v(pkgn)
let outd = v(outp) - v(outn)
wrdata function.txt emf pkgd outd
.endc
.end
