Touwave sg13_lv_nmos at the first-stage bias

* M1 of the core (there ten rfmode=1 instances of 22.5 um) as one device
* without the RF gate-resistance term, drain at vdd through its tank
Vdrain d 0 dc {vdd}
Vgate gbias 0 dc 0.6
Lchoke gbias g 1
Igate 0 g dc 0 ac 1
XM d g 0 0 sg13_lv_nmos w=225u l=0.13u ng=50

* Copy for the noise sweep, source and load noiseless
Vsource s1 0 dc 0.6 ac 1
Rsource s1 s2 50 noisy=0
Lsource s2 gn 5n
XN dn gn 0 0 sg13_lv_nmos w=225u l=0.13u ng=50
Lfeed dn dfeed 1u
Vfeed dfeed 0 dc {vdd}
Cblock dn out 1n
Rload out 0 50 noisy=0

.control
set num_threads=1

* gate voltage for the 4.7 mA of M1 in the core at tt
dc vgate 0.2 1.2 1m
meas dc vgs_v when vdrain#branch=-4.7e-3
alter vgate dc = vgs_v
alter vsource dc = vgs_v

* small-signal quantities
op
let id_ma = @n.xm.nsg13_lv_nmos[ids]*1e3
let gm = @n.xm.nsg13_lv_nmos[gm]
let gm_ms = gm*1e3
let gm_per_id = gm/@n.xm.nsg13_lv_nmos[ids]
* PSP gives the overlap capacitances apart from the intrinsic cgg, so
* they are added here. The sum equals the gate capacitance seen in .ac.
let cgg = @n.xm.nsg13_lv_nmos[cgg]+@n.xm.nsg13_lv_nmos[cgsol]+@n.xm.nsg13_lv_nmos[cgdol]
let cgg_ff = cgg*1e15
let ft_cgg_ghz = gm/(2*pi*cgg)/1e9
print id_ma gm_ms gm_per_id cgg_ff ft_cgg_ghz

* ft where the short-circuit current gain is 1
ac dec 200 1e8 1e12
let h21 = mag(vdrain#branch)
meas ac ft_hz when h21=1
let ft_ghz = ft_hz/1e9
let gate_capacitance = imag(1/v(g))/(2*pi*frequency)
meas ac cgg_ac find gate_capacitance at=1e9
let cgg_ac_ff = cgg_ac*1e15
print ft_ghz cgg_ac_ff

* minimum noise figure at 4 GHz
* The source resistance and series inductance are swept on a log grid,
* then three finer grids are laid around the best point. An optimum on
* the edge of the first grid means the sweep missed it, so the run exits
* with an error.
set sqrnoise
setplot new
set sweepplot = $curplot
let boltzmann = 1.380649e-23
let center_resistance = 31.6
let center_inductance = 3.16e-9
let ratio = 1.3
let half_resistance = 13
let half_inductance = 11
let best_factor = 1e99
let level = 0
while level < 4
  let best_kr = 0
  let best_kl = 0
  let kr = -half_resistance
  while kr <= half_resistance
    let resistance = center_resistance*ratio^kr
    alter rsource = resistance
    let kl = -half_inductance
    while kl <= half_inductance
      let inductance = center_inductance*ratio^kl
      alter lsource = inductance
      noise v(out) vsource lin 1 4e9 4e9
      set noiseplot = $curplot
      setplot $sweepplot
      let input_noise = {$noiseplot}.inoise_spectrum
      destroy $noiseplot
      let factor = 1+input_noise/(4*boltzmann*290*resistance)
      if factor < best_factor
        let best_factor = factor
        let best_resistance = resistance
        let best_inductance = inductance
        let best_kr = kr
        let best_kl = kl
      end
      let kl = kl+1
    end
    let kr = kr+1
  end
  if level = 0
    if abs(best_kr) = half_resistance
      echo Error: noise optimum at the edge of the source resistance sweep
      quit 1
    end
    if abs(best_kl) = half_inductance
      echo Error: noise optimum at the edge of the source inductance sweep
      quit 1
    end
  end
  let center_resistance = best_resistance
  let center_inductance = best_inductance
  let ratio = ratio^(1/5)
  let half_resistance = 5
  let half_inductance = 5
  let level = level+1
end
let nfmin_db = 10*log10(best_factor)
let rs_opt_ohm = best_resistance
let xs_opt_ohm = 2*pi*4e9*best_inductance
print nfmin_db rs_opt_ohm xs_opt_ohm
.endc

.end
