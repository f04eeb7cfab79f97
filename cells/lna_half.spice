* Touwave half: three common-source stages, shunt-feedback input

* Every gain-setting resistor (Rf, R1, RB2, R2, RB3, RL3) is rppd like the
* bias reference's resistor, which holds each stage's gm near a fixed
* multiple of 1/R. The stage gains are then resistor ratios that track over
* process, supply and temperature.
.subckt lna_half in out d1 d2 ib1 ib2 ib3 en_b lg lg_b fs fs_b vdd vss

* stage 1
* 3.75 pF: under 13 ohm at 3.1 GHz, absorbed in the match
xcin in g1 cap_cmim w=50u l=50u
* 225 um from ten 22.5 um instances, so the kit's per-instance RF gate
* resistance (rfmode=1) divides by ten; width held down by S11
xm1a d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1b d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1c d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1d d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1e d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1f d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1g d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1h d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1i d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
xm1j d1 g1 vss vss sg13_lv_nmos w=22.5u l=0.13u ng=5 rfmode=1
* Rf about 520 ohm sets a 50 ohm input with the stage-1 gain
xrf d1 nf vss rppd w=5u l=9.7u
* 1.35 pF keeps the drain's DC off the gate, 30 ohm at 4 GHz
xcf nf g1 cap_cmim w=30u l=30u
* de-Q resistor, about 490 ohm, sets the stage-1 tank's loaded Q near 1
xr1 d1 vdd vss rppd w=2u l=3.5u
* 15 kohm: with 5.4 pF at g1 the bias filter is 80 ns, so stage 1 settles
* well inside the start-up limit at ss_cold, where rhigh is at wcs and its
* -2300 ppm/K adds more; its noise current is 0.3 % of the source's
xrb1 ib1 g1 vss rhigh w=0.5u l=4.5u
* replica of M1, 3 fingers of 4.5 um against 50
xmb1 ib1 ib1 vss vss sg13_lv_nmos w=13.5u l=0.13u ng=3
* diode-node MIM, against 1/gm of MB1 near 400 ohm
xcb1 ib1 vss cap_cmim w=30u l=30u
* RB1 bypass while fast_settle is high; both devices, since ib1 and g1 start
* from vss at wake-up and reach about 0.65 V
xbyn ib1 fs g1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xbyp ib1 fs_b g1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* interstage coupling, 2.2 pF against RB2
xcc2 d1 g2 cap_cmim w=38u l=38u

* stage 2
* four 20 um instances of 5 um fingers
xm2a d2 g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
xm2b d2 g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
xm2c d2 g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
xm2d d2 g2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 rfmode=1
* RB2 of about 560 ohm is also part of the stage-1 load at RF
xrb2 ib2 g2 vss rppd w=1u l=1.9u
* replica of M2, one 5 um finger against 16
xmb2 ib2 ib2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1
xcb2 ib2 vss cap_cmim w=30u l=30u
* de-Q resistor, about 430 ohm, for a stage-2 loaded Q near 1.3
xr2 d2 vdd vss rppd w=1u l=1.4u
* 0.18 pF against RB3 puts a high-pass near 2.7 GHz, which lifts the upper
* band edge and keeps supply ripple off the M3 gates
xcc3 d2 g3 cap_cmim w=11u l=11u

* stage 3
* L of 0.26 um and four separate instances average the kit's absolute
* length mismatch, which sets the stage-3 gain match
xm3a d3 g3 vss vss sg13_lv_nmos w=10u l=0.26u ng=5 rfmode=1
xm3b d3 g3 vss vss sg13_lv_nmos w=10u l=0.26u ng=5 rfmode=1
xm3c d3 g3 vss vss sg13_lv_nmos w=10u l=0.26u ng=5 rfmode=1
xm3d d3 g3 vss vss sg13_lv_nmos w=10u l=0.26u ng=5 rfmode=1
* about 330 ohm, also the stage-2 load at RF
xrb3 ib3 g3 vss rppd w=1u l=1u
* replica of M3 at a fifth of its width, four instances as well
xmb3a ib3 ib3 vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmb3b ib3 ib3 vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmb3c ib3 ib3 vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xmb3d ib3 ib3 vss vss sg13_lv_nmos w=2u l=0.26u ng=1
xcb3 ib3 vss cap_cmim w=30u l=30u
* RL3 about 140 ohm: stage 3 gives about 0 dB into the mixer pair, and the
* 0.14 V drop leaves M3 its headroom at 1.08 V
xrl3 vdd d3 vss rppd w=2u l=0.8u
xcout d3 out cap_cmim w=40u l=40u
* low gain: RL3LG and the pMOS in parallel with RL3, with XST3 below, take
* about 4 dB off stage 3. The switch sits on vdd for full overdrive, and the smaller drop
* on RL3 only adds headroom.
xrl3lg l3s d3 vss rppd w=2u l=0.8u
xswl3 l3s lg_b vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
* XST3 and RST3 take part of MB3's current to vss in low gain, so M3 runs
* lower. Without them the higher d3 raised M3's current through its output
* conductance, and low gain drew 0.2 % more power than high gain.
xst3 ib3 lg st3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xrst3 st3 vss vss rhigh w=0.5u l=3.5u


* low gain: about 8 dB from a load branch on d1 and a second feedback path
* from nf, the rest from a second load on d3. Taking the whole step at stage 1
* left the later stages' noise behind 3 dB of stage-1 gain (low-gain NF 11.3 dB
* at ss_cold); taking a part at stage 3 costs little noise and still leaves
* about 6 dB of compression margin.
* The MIM is a tilt element, not a DC block: at 0.6 pF it loads d1 more at
* the top of the band, which keeps the low-gain ripple near the high-gain one.
xclg d1 lgm cap_cmim w=20u l=20u
xrlg lgm lgs vss rppd w=8u l=0.6u
xswlg lgs lg vss vss sg13_lv_nmos w=20u l=0.13u ng=4
* holds the switch node at vss while it is open
xrhold lgs vss vss rhigh w=0.5u l=10u
* RFB and the switch in parallel with Rf hold the low-gain match. nf and d1
* both sit at vdd, so the pMOS has full overdrive and carries no DC. The
* resistor sits on the nf side to keep the switch's junctions away from g1.
xrfb nf fbs vss rppd w=4u l=3u
xswfb fbs lg_b d1 vdd sg13_lv_pmos w=25u l=0.13u ng=5

* power-down: replica nodes to vss, so the RF gates follow through RBx
xoff1 ib1 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff2 ib2 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoff3 ib3 en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends lna_half
