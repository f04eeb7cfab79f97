* pad3db: a matched 3 dB T attenuator (power ratio L = 2) between a 100 ohm
* source and a 100 ohm load, for the noise-figure path of the measure module.
*
* Series arms 100 (K-1)/(K+1) and shunt arm 200 K/(K^2-1) with K = sqrt(2).
* The source resistor and the load are noiseless, so inoise_spectrum (V^2/Hz
* with sqrnoise, referred to the EMF V1) is the pad's own noise, and
* F = 1 + S_in / (4 k T0 100) = 1 + (L - 1) T / T0 with T the circuit temperature:
* 2.725 dB at -20 C, 3.086 dB at 27 C, 3.493 dB at 85 C.
* The temperature is the circuit's (option temp), not an instance temp=.
* Writes pad3db_-20.dat, pad3db_27.dat and pad3db_85.dat in the working folder.

V1 src 0 dc 0 ac 1
Rs src in 100 noisy=0
R1 in mid 17.157287525381
R2 mid 0 282.842712474619
R3 mid out 17.157287525381
Rl out 0 100 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
foreach t -20 27 85
  option temp=$t
  noise v(out) v1 lin 5 3.1e9 4.8e9
  setplot previous
  wrdata pad3db_{$t}.dat inoise_spectrum onoise_spectrum
end
.endc
.end
