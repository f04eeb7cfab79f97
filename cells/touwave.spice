* Touwave top: drawn core and the four tank inductors

.subckt touwave inp inn outp outn enable low_gain fast_settle vdd vss
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd vss touwave_core
xtanks vdd d1p d1n d2p d2n vss touwave_tanks
.ends touwave

* The benches place the core and the tanks at their own top level, so that
* signoff reaches the core's inner nets in the extracted netlist too.
.subckt touwave_tanks vdd d1p d1n d2p d2n vss

* stage-1 tanks, resonant near 3 GHz with d1's capacitance
xl1p vdd d1p vss ind_q10 l=8n
xl1n vdd d1n vss ind_q10 l=8n

* stage-2 tanks, resonant near 4.9 GHz
xl2p vdd d2p vss ind_q10 l=7n
xl2n vdd d2n vss ind_q10 l=7n
.ends touwave_tanks
