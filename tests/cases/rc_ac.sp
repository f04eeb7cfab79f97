* rc_ac: 100 ohm and 1 pF low-pass driven by a 1 V AC source; writes rc_ac.dat,
* the complex-vector sample that tests/test_measure.py reads back:
* v(out) = 1 / (1 + j w R C), i(v1) = -(1 - v(out)) / R (into V1's + node).
V1 in 0 dc 0 ac 1
R1 in out 100
C1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 1e9 1e10
wrdata rc_ac.dat v(in) v(out) i(v1)
.endc
.end
