Touwave inductor model at 2, 4, 6 and 8 nH

.include ../cells/ind_q10.spice

* one-ports driven by 1 A, so v(aN) is the impedance
I2 0 a2 dc 0 ac 1
X2 a2 0 0 ind_q10 l=2n
I4 0 a4 dc 0 ac 1
X4 a4 0 0 ind_q10 l=4n
I6 0 a6 dc 0 ac 1
X6 a6 0 0 ind_q10 l=6n
I8 0 a8 dc 0 ac 1
X8 a8 0 0 ind_q10 l=8n

.control
set num_threads=1

* Q and inductance at 4 GHz
ac lin 1 4e9 4e9
let q = vector(4)
let q[0] = imag(v(a2))/real(v(a2))
let q[1] = imag(v(a4))/real(v(a4))
let q[2] = imag(v(a6))/real(v(a6))
let q[3] = imag(v(a8))/real(v(a8))
let q_4ghz_min = vecmin(q)
let q_4ghz_max = vecmax(q)
let l_4ghz_nh = imag(v(a6))/(2*pi*4e9)*1e9
print q_4ghz_min q_4ghz_max l_4ghz_nh

* self-resonance, where the reactance crosses zero
ac dec 500 1e9 1e12
let x2 = imag(v(a2))
let x4 = imag(v(a4))
let x6 = imag(v(a6))
let x8 = imag(v(a8))
meas ac srf_2nh_hz when x2=0 cross=1
meas ac srf_4nh_hz when x4=0 cross=1
meas ac srf_6nh_hz when x6=0 cross=1
meas ac srf_8nh_hz when x8=0 cross=1
let srf = vector(4)
let srf[0] = srf_2nh_hz
let srf[1] = srf_4nh_hz
let srf[2] = srf_6nh_hz
let srf[3] = srf_8nh_hz
let srf_min_ghz = vecmin(srf)/1e9
print srf_min_ghz
.endc

.end
