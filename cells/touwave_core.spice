* Touwave core: both halves, the bias reference and supply decoupling
.include lna_half.spice
.include bias_ref.spice
.include mode_pins.spice

.subckt touwave_core inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd vss
xhp inp outp d1p d2p ib1p ib2p ib3p en_b lg lg_b fs fs_b vdd vss lna_half
xhn inn outn d1n d2n ib1n ib2n ib3n en_b lg lg_b fs fs_b vdd vss lna_half
xbias ib1p ib1n ib2p ib2n ib3p ib3n en en_b vdd vss bias_ref
xpins enable low_gain fast_settle en en_b lg lg_b fs fs_b vdd vss mode_pins

* decoupling, 22.7 pF in the free area of each half and over the bias strip
xdec1p vdd vss cap_cmim w=27.8u l=50u
xdec2p vdd vss cap_cmim w=69.6u l=30u
xdec1n vdd vss cap_cmim w=27.8u l=50u
xdec2n vdd vss cap_cmim w=69.6u l=30u
xdec3 vdd vss cap_cmim w=64.8u l=43u
xdec4 vdd vss cap_cmim w=64.8u l=43u
xdec5 vdd vss cap_cmim w=60u l=43u
.ends touwave_core
