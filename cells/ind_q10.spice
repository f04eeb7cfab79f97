* Lumped model of an on-chip inductor, Q = 10 at 4 GHz

* The kit has no inductor model. The capacitances grow with l because a
* larger coil covers more area. The series resistance is solved from the
* one-port Q with the winding and substrate capacitance included. The loss
* in the substrate resistors is left out, which lowers Q by at most 0.03.
.subckt ind_q10 a b sub l=5n
.param cwinding = {0.3e-6*l}
.param csubstrate = {0.5e-6*l}
.param rsubstrate = 100
* numparam has no pi
.param omega = {8e9*3.141592653589793}
.param x = {omega*omega*l*(cwinding+csubstrate)}
.param qseries = {(10+sqrt(100+4*x*(1-x)))/(2*(1-x))}
.param rseries = {omega*l/qseries}

* coil
L1 a mid {l}
R1 mid b {rseries}
C1 a b {cwinding}

* substrate
C2 a suba {csubstrate}
R2 suba sub {rsubstrate}
C3 b subb {csubstrate}
R3 subb sub {rsubstrate}
.ends ind_q10
