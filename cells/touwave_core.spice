* Touwave core: both halves, the bias reference and supply decoupling
.include lna_half.spice
.include bias_ref.spice

.subckt touwave_core inp inn outp outn d1p d1n d2p d2n vdd vss
xhp inp outp d1p d2p ib1p ib2p ib3p vdd vss lna_half
xhn inn outn d1n d2n ib1n ib2n ib3n vdd vss lna_half
xbias ib1p ib1n ib2p ib2n ib3p ib3n vdd vss bias_ref

* decoupling, 22 pF in three plates
xdec1 vdd vss cap_cmim w=70u l=70u
xdec2 vdd vss cap_cmim w=70u l=70u
xdec3 vdd vss cap_cmim w=70u l=70u
.ends touwave_core
