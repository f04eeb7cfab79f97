Touwave stability bench: mixed-mode two-ports from 10 MHz to 20 GHz
.include ../cells/touwave.spice
.include ../cells/ind_q10.spice
.include fixtures.spice
.include bias_nodeset.spice

* low = 1 runs the low-gain mode
.param low=0

* supply through 1 nH and 0.2 ohm of package
vdd vddpkg 0 {vdd}
lsupply vddpkg vddr 1n
rsupply vddr vdd 0.2
vlo vlo 0 {vdd}

* 50 ohm ports at the pkg nodes and at the outputs
vport1 pkgp 0 dc 0 ac 1 portnum 1 z0 50
vport2 pkgn 0 dc 0 ac 0 portnum 2 z0 50
vport3 outp 0 dc 0 ac 0 portnum 3 z0 50
vport4 outn 0 dc 0 ac 0 portnum 4 z0 50
xin pkgp pkgn inp inn vdd 0 tw_input
xcore inp inn outp outn d1p d1n d2p d2n enable low_gain fast_settle vdd 0 touwave_core
xpins enable low_gain fast_settle vdd 0 tw_pins low={low}
xtanks vdd d1p d1n d2p d2n 0 touwave_tanks

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
sp dec 40 10meg 20g
wrdata sparams.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
