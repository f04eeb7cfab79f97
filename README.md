# Touwave

Touwave is a pseudo-differential low-noise amplifier for the 3.1 to 4.8 GHz
low band of a body-area-network UWB receiver, in IHP SG13G2 with sg13_lv MOS
on a 1.2 V supply. Each half has three common-source stages. Stage 1 is a
shunt-feedback input matched to 50 ohm per side, stages 1 and 2 carry
inductive loads tuned near the two band edges, and stage 3 drives the mixer
from a resistive load. A constant-gm beta multiplier with its own start-up
biases all six stages. Three CMOS pins power it down with a fast wake-up and
switch a low-gain mode for close-range links.

Every gain-setting resistor (Rf, the tank de-Q resistors, RL3) is rppd, the
same resistor that sets the reference. The reference holds each stage's gm
near a multiple of 1/R, so each stage gain is close to a resistor ratio over
process and temperature. The reference's current still follows the supply a
little, and the least gain falls by 1.31 to 1.58 dB from 1.2 to 1.08 V
(`doc/records/supply.md`). The `ac` bench prints each stage's gain at 3.1, 4.0
and 4.8 GHz at all four corners.

The datasheet for a chip team that integrates the IP is `doc/datasheet.md`:
pins, operating conditions, results at every corner, curves, currents,
headroom, device sizes and the real-number model.

```
          pad+ESD   Cin        stage 1               stage 2              stage 3       Cout
 pkgp --1nH--+------||---+--- M1 ---d1--||-- M2 ---d2--||-- M3 ---d3--------||--- outp --> mixer pair
             |           |    |    L1   Cc2    |    L2   Cc3    |    RL3
             |           +-Rf-Cf          (tanks near 3.0 and 5.0 GHz)
             |           RB1 from MB1       RB2 from MB2         RB3 from MB3
 pkgn --1nH-- ... mirror image ...                                                   --- outn
                                bias_ref: beta multiplier + start-up, six current outputs
```

## Results

The figures below are from the extracted layout of `touwave_core` (kit devices
finger by finger, with the wiring capacitance of the drawn core) and the lumped
inductor models, in the run `signoff run signoff/touwave.toml` of the
clean-clone CI run of 2026-12-25.
Every row is judged in high gain, with enable at vdd and the other two pins at
vss, each through 1 kohm. Where the schematic differs by more than 0.2 dB its
figure follows in parentheses; it comes from `make results` of 2026-12-24
(`doc/records/results.md`, `signoff sim ... --schematic` of the same benches),
beside the signoff run of that day, whose extracted figures the CI run repeats
to every digit shown except three cells: the least gain at ss_hot (18.225 dB
then, 18.2249 now) and two model cells (0.067 and 0.024 dB then).
The model rows compare the real-number model with the extracted core at each
corner in the same run; the datasheet gives the same table.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Least gain, 3.1-4.8 GHz (dB) | 12 min | 19.51 | 18.22 | 17.04 (17.24) | 20.47 | extracted |
| Gain ripple (dB) | 3 max | 1.15 | 1.34 | 1.37 | 1.17 | extracted |
| Worst S11 (dB) | -6 max | -8.75 | -8.40 | -8.33 | -8.93 (-8.72) | extracted |
| Worst NF (dB) | 5 max | 3.44 (3.68) | 4.13 (4.35) | 3.68 | 2.86 (3.12) | extracted |
| NF stretch at tt (dB) | 3.5 max | 3.44 (3.68) | | | | extracted |
| Input 1 dB compression (dBm) | -22 min | -13.82 (-13.58) | | | | extracted |
| PSR, worst of 30 samples (dB) | 25 min | 39.66 (38.74) | | | | extracted |
| Power (mW) | 22 max | 20.83 | | | | extracted |
| Transient gain at 4 GHz after power-up (dB) | 12 min | 20.54 | 19.40 | 18.24 | 21.46 (21.21) | extracted |
| Least mu, 0.01-20 GHz | 1 min | 1.0003 | 1.0004 | 1.0004 | 1.0002 | extracted |
| Start-up settling, 20 ns ramp (us) | 2 max | 0.52 | 0.70 | 0.76 | 0.33 | extracted |
| Start-up settling, 50 us ramp (us) | 2 max | 0 | 0 | 0 | 0 | extracted |
| Start-up settling, 20 ns ramp, worst of 30 samples (us) | 2 max | | | 0.84 | | extracted |
| Model gain at 4 GHz against the transistors (dB) | 1 max | 0.028 | 0.030 | 0.026 | 0.016 | model and extracted |
| Model NF at 3.1 and 4.8 GHz against the transistors (dB) | 0.5 max | 0.080 | 0.123 | 0.134 | 0.066 | model and extracted |
| Model ICP at 4 GHz against the transistors (dB) | 1 max | 0.023 | 0.262 | 0.052 | 0.122 | model and extracted |
| Model IIP3 at 4 GHz against the transistors (dB) | 1 max | 0.54 | 0.24 | 0.25 | 0.54 | model and extracted |
| Model low-gain gain at 4 GHz against the transistors (dB) | 1 max | 0.024 | 0.058 | 0.011 | 0.001 | model and extracted |

Gain and ripple are the worse of two definitions: against the pkg voltage and
against half the source EMF, so a poor match cannot hide its loss. The least
mu sits at 10 MHz, where the coupling capacitors leave the two-port nearly
lossless, and the margin there is thin. Start-up settling is measured against
the started operating point of the same corner, so a reference that never
starts fails the row. The last start-up row is the project's own: 30 mismatch
samples at ss_cold, the slowest start-up corner. So are the model's gain row at tt alone and its NF,
compression, IIP3 and low-gain gain rows.

The noise figure on the extraction carries the kit's RF gate resistance of each
extracted finger (40 ohm plus a finger term of about 8.7 ohm), about 0.97 ohm
for the 50 fingers of M1. The drawn gate, contacted at both ends of every
finger, is about 0.65 ohm by a hand estimate from the geometry, so the
extracted NF does not flatter M1's gate. The stretch row is met on the
extraction and missed on the schematic, whose M1 is ten instances with 4 ohm
of gate resistance in all.

Outside CI, `make crossings` ran the ac, noise, bias_ref, startup, lg_ac, off
and wakeup benches on the extracted core at ten crossings of the
specification's ranges (`doc/records/crossings.md`). Every high-gain row was
met, with at least 17.3 dB of gain, NF at most 4.11 dB and start-up within
0.63 us, and so were the gain step (10.3 dB at least), the low-gain rows and
the wake-up (0.48 us at most). The off current is not: it is 2.53 uA at ff, 85
C and 1.08 V and 1.26 uA at fs and 85 C against 1 uA, and it also fails at ff,
85 C and 1.32 V, which the record does not run. About 80 % of it is
subthreshold leakage of the RF transistors, whose gates are at vss while their
drains sit at vdd through the loads, and the case is listed in
`signoff/pending`. Over 300 mismatch samples the PSR is 39.65 dB at worst at
tt (`doc/records/psr_300.md`) and the start-up after a 20 ns ramp 0.85 us at
worst at ss_cold (`doc/records/startup_300.md`).

`signoff/pending` lists what is not yet met: the wake-up stretch at ss_hot
and the off current at the hot fast crossings, and what is not yet built:
the function run with the control block acting in it (the function bench
still drives the core's mode pins from sources).

## Modes

| Mode | enable | low_gain | fast_settle | Amplifier |
|---|---|---|---|---|
| Off | 0 | any | any | reference, start-up and every stage off, each ib node pulled to vss |
| High gain | 1 | 0 | 0 | the amplifier of the results above |
| Low gain | 1 | 1 | 0 | about 12 dB less gain at 4 GHz, match kept |
| Wake-up | rising | any | 1 for 300 ns | RB1 bypassed, so g1 follows its replica at once |

Each pin enters through two inverters of kit transistors in `cells/mode_pins.spice`.
With enable low, the reference's loop is held at zero current, the start-up's
pull-up and injector are off and a small nMOS pulls each replica node to vss,
so no static path remains. The low-gain step is shared between stage 1 (a
tilt MIM, RLG and an nMOS switch loading d1, and a second feedback resistor
RFB from nf to d1 through a pMOS) and stage 3 (RL3LG switched across RL3, with
part of MB3's current steered to vss so that low gain draws no more power).
Taking the whole step in stage 1 left the later stages' noise behind too
little gain (`doc/failures.md`). The analog benches drive the three pins
directly through 1 kohm with 100 ps edges; in the product the control block
below drives them.

The mode rows are the project's own, on the extracted core in the same run
as the results above:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Gain step at 4 GHz, high minus low (dB) | 10 to 14 | 12.02 | 11.26 | 12.47 | 12.68 | lg_ac |
| Low-gain ripple, 3.1-4.8 GHz (dB) | 3 max | 1.71 | 2.25 | 2.42 | 1.39 | lg_ac |
| Low-gain worst S11 (dB) | -6 max | -15.41 | -12.97 | -11.97 | -17.06 | lg_ac |
| Low-gain worst NF (dB) | 10 max | 7.61 | 8.54 | 8.57 | 6.73 | noise at low=1 |
| Low-gain input 1 dB compression at 4 GHz (dBm) | -8 min | -2.30 | | | | p1db at low=1 |
| Low-gain power over high-gain power | 1.0 max | 0.981 | | | | power |
| Gain switching, either edge (ns) | 50 max | 2.20 | | | | gain_switch |
| Supply current from 2 us after enable falls (uA) | 1 max | 0.050 | 0.100 | 0.0004 | 0.033 | off |
| Time for the supply current to fall below 1 uA (us) | | 0.26 | 0.32 | 0.35 | 0.21 | off |
| Wake-up, six stage currents within 2 %, worse of a full and a one-clock off (us) | 1 max | 0.30 | 0.56 | 0.43 | 0.30 | wakeup |
| Wake-up stretch (us) | 0.5 max | 0.30 | 0.56 | 0.43 | 0.30 | wakeup |
| 4 GHz gain at the 1 us deadline against its final value, worse case (dB) | 0.5 max | 0.063 | 0.076 | 0.069 | 0.054 | wakeup |
| Low-gain least mu, 0.01-20 GHz | 1 min | 1.0002 | 1.0003 | 1.0003 | 1.0001 | stability at low=1 |
| Least gain in high gain, 3 dB of margin (dB) | 15 min | 19.51 | 18.22 | 17.04 | 20.47 | ac |
| NF in high gain, 0.5 dB of margin (dB) | 4.5 max | 3.44 | 4.13 | 3.68 | 2.86 | noise |
| S11 in high gain, 1 dB of margin (dB) | -7 max | -8.75 | -8.40 | -8.33 | -8.93 | ac |
| Power in high gain (mW) | 21 max | 20.83 | | | | power |

Each wake-up run holds two cases in one transient: enable rises from the DC
off state, and once the currents have settled it falls for one 62.4 MHz clock
(16.03 ns) and rises again; the row takes the worse. The one-clock off is the
shortest that the control block gives. It wakes in 0.30, 0.517, 0.432 and
0.30 us, and the full off in 0.30, 0.557, 0.378 and 0.30 us. At ss_cold the
one-clock off is the slower case: the reference is reset within the clock,
but g1 keeps its charge behind RB1 and the stage-1 current reaches its level
from above (`doc/failures.md`). `make wakeup-matrix` runs both modes at every
corner (`doc/records/wakeup_matrix.md`, slowest 0.557 us in high gain and
0.556 us in low gain, both at ss_hot from a full off), `make wakeup-off` sweeps
the off time from 2 to 256 ns at ss_hot and ss_cold
(`doc/records/wakeup_off.md`; an off of 8 ns or more wakes no slower than the
slowest full off), and `make wakeup-mismatch` runs 30 mismatch samples at
ss_hot (`doc/records/wakeup_mismatch_ss_hot.md`: 0.546 us at worst after a
one-clock off, 0.584 us from a full off). The wake-up stretch is missed at
ss_hot: the stage-1 current settles last, 0.26 us after fast_settle falls,
and is listed in `signoff/pending`. Stability in low gain, where RFB and its
switch sit beside Rf, has its own row; its least mu sits at 10 MHz, as in
high gain. Gain
switching is timed until a -40 dBm tone stays within 0.5 dB of its final
level; the tone runs only in bursts around each edge, 2.20 ns high to low and
1.96 ns back at tt. The same run at ss_cold is a record outside CI
(`make gainswitch`, `doc/records/gain_switch_ss_cold.md`): 2.72 and 2.27 ns.

![Stage currents at wake-up, ss_cold](doc/plots/wakeup.png)
![Gain switching, tt](doc/plots/gain_switch.png)

The planted fault `feedback_switch_inverter` drives the feedback pMOS from
the wrong inverter in both the schematic and the layout, and the gain step
falls to 3.8 to 5.6 dB.

## Control block

`logic/touwave_ctrl.sv` runs the modes from two asynchronous requests on the
receiver's 62.4 MHz clock: two-flop synchronisers on both requests, an
asynchronous active-low reset released on a clock edge, and registered
enable, low_gain, fast_settle and ready. A wake-up holds fast_settle for FAST
cycles and raises ready WAIT cycles later, a gain change clears ready for
SETTLE cycles, and enable stays low for at least OFF cycles. The datasheet
gives its ports, sequence and timing diagram.

| Parameter | Cycles | Time | Set from (records on the extracted core, 2026-12-24 and 2026-12-25) |
|---|---|---|---|
| FAST | 19 | 304.5 ns | the 300 ns of fast_settle in every wake-up run |
| WAIT | 27 | ready 737.2 ns after enable | slowest wake-up 0.5572 us (ss_hot, high gain, full off; `make wakeup-matrix`), 32 % margin; 0.5841 us at worst over 30 mismatch samples there (`make wakeup-mismatch`), 26 % |
| SETTLE | 1 | 16.03 ns | slowest gain switching 2.72 ns (ss_cold, `make gainswitch`) |
| OFF | 1 | 16.03 ns | least enable-low time 8 ns (ss_hot, `make wakeup-off`) |

The `logic` bench runs the self-checking testbench `logic/tb_touwave_ctrl.sv`
in Icarus around the real-number model with the ss_hot parameters, once on
the RTL and once on the flow's synthesised netlist with the kit's std-cell
models: 300 random request edges asynchronous to the clock, resets in mid-run,
every output checked on every cycle, ready only while the model's output is
within 0.5 dB of its final level, zero output while off, and no unknown output
after reset. `make flow` takes the RTL through the kit's stock OpenROAD flow
(ORFS, ihp-sg13g2, slow and fast Liberty, 5 % derate) into `build/flow`, and
the `flow` bench reads its reports. In the `signoff run` of the results above:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Testbench failures, RTL and netlist | 0 | 0 | logic |
| Unknown outputs after reset, RTL and netlist | 0 | 0 | logic |
| Setup slack, worse of slow and fast (ns) | 0 min | 1.64 | flow |
| Hold slack, worse of slow and fast (ns) | 0 min | 0.104 | flow |
| Routing DRC and antenna violations | 0 | 0 | flow |
| Block area, standard-cell area (um^2), cells | | 9,460, 1,315, 71 | flow |

The worst setup path is the 2 ns bound on each asynchronous input up to its
synchroniser; the clocked paths keep 11.72 ns. The planted fault
`ready_across_gain_change` leaves ready high on the edge that switches
low_gain; the `logic` bench reads 52 failures on its copy (26 on the RTL and 26 on the netlist), where the product reads 0.

![Control block and model at ss_hot](doc/plots/ctrl_timing.png)

## Real-number model

`model/touwave.sv` models the amplifier in discrete time at 64 GS/s for the
receiver's simulations: the matched input voltage (half the source EMF) in,
the voltage into the mixer pair out, with the two tanks and the coupling
high-pass as bilinear sections, the input-referred noise as seeded Gaussian
samples, a cubic term behind the first tank for the third-order products and
a Rapp curve at the output for compression. The gain follows the supply by
2.2 to 3.0 dB from 1.08 to 1.32 V, so `make params` fits a parameter file for
each process at every crossing of the supply ends with the temperature ends
(-20 and 85 C), and one for tt at 1.2 V and 27 C: thirteen files in
`model/params`, tt with typical passives, ss with wcs and ff with bcs, the
four corners among them. Each is fitted to the extracted core's ac sweep,
`.noise` run, a compression sweep at 3.5 GHz and two-tone runs at 3.4/3.6 and
4.4/4.6 GHz at its own condition, and signoff holds the committed files equal
to them. The datasheet names the file for each process, supply and
temperature.

The `model` bench of `signoff/touwave.toml` runs the committed parameter
file of each corner in Icarus and holds it against transistor runs that the
fit never saw: the 4 GHz gain after the function bench's power-up, the NF at
3.1 and 4.8 GHz from `.noise`, the compression point of a stepped 4 GHz tone,
and the IIP3 of two tones at 3.9 and 4.1 GHz. It does not refit: signoff's
rebuilt check already holds the committed files equal to a fresh `make params`
on the same core. In the `signoff run` of the results above the gain agrees
within 0.030 dB, the NF within 0.134 dB, the compression point within
0.26 dB and the IIP3 within 0.54 dB at every corner. The bench prints the
step count of each transient. At tt in the `signoff run` above they are
5,960 for the function stimulus, 157 for the low-gain tone, 1,108 for the
4 GHz sweep and 2,236 for the compared two-tone run, 9,461 in all; its time is
in the run-times table below. The fit's own runs (1,651 steps for the 3.5 GHz
sweep, 1,858 for the low-gain one and 1,236 for each fitted two-tone run at
tt) are made once, by `make params`. `make model-test` runs
the known-answer testbench `model/tb_touwave.sv`. The datasheet says how to
use the model and how far it agrees with the transistors.

The own row `model_gain_crossings_db` (bench `model_crossing`) holds the
model's 4 GHz gain within 1 dB of the extracted core's at the twelve
crossings, each with its own file, for a -40 dBm tone started from the
operating point. Its differences in the `signoff run` above, in dB:

| Transistors | 1.08 V, -20 C | 1.08 V, 85 C | 1.32 V, -20 C | 1.32 V, 85 C |
|---|---|---|---|---|
| tt, typical passives | 0.012 | 0.005 | 0.013 | 0.008 |
| ss, wcs passives | 0.018 | 0.011 | 0.011 | 0.003 |
| ff, bcs passives | 0.010 | 0.014 | 0.011 | 0.003 |

The model has the core's enable and low_gain pins. While enable is low its
output is zero; after enable rises it stays zero for wake_s, the corner's
slowest wake-up in the wake-up matrix (the matrix's slowest, 0.557 us, in the
nine files that are no corner), and a low_gain change takes effect
switch_s later, the slowest gain switching (2.72 ns, ss_cold). The low-gain
set (names prefixed lg_) is fitted in each file from the low-gain ac,
`.noise` and 3.5 GHz compression runs, keeping the high-gain high-pass. The
own row `model_lg_gain_error_db` holds the model's low-gain gain at 4 GHz
against a -20 dBm tone on the extracted core with low_gain high, which the
fit never ran: 0.024, 0.058, 0.011 and 0.001 dB at tt, ss_hot, ss_cold and
ff_cold in the `signoff run` above. `model/tb_touwave.sv` tests the modes in
Icarus in CI and in Verilator by `make model-test-verilator`.

The planted fault `startup_injector_gate` ties the start-up injector's gate to
its own source (vss), in both the schematic and the layout. The operating
point that the model's parameters come from does not see it, but after
power-up the reference never starts, so the model's gain row fails by about
74 dB. The fault is judged on the row held at tt alone, `model_gain_tt_db`,
so that its copy simulates one corner; the same row at every corner fails by
70 to 77 dB.

## Layout

`make layout` runs `layout/touwave_core.py`, which places the kit's PCells
and joins them with rectangles and vias into `build/gds/touwave_core.gds`
(250 um by 250 um). The P half sits above the bias strip and the N half is
its mirror image below, inputs on the left edge, outputs on the right, the
tank ports d1 and d2 on the outer edges. vss and vdd run as Metal3 and Metal4
rails along both sides of the strip, and 22.7 pF of MIM decoupling fills the
free area. `signoff/touwave_core.toml` holds the core's DRC, LVS and
extraction, its least gain, and our own measurement of LU.b and the wide-metal
spacing (`layout/rules.py`): with the mode devices drawn, the farthest N+
point lies 14.2 um from a substrate tie and no wide-metal space breaks a rule.

![Drawn core](doc/touwave_core_layout.png)

| Item | As drawn |
|---|---|
| M1 | ten PCells in two rows of five around the drain strap, every finger contacted at both ends |
| M3, MB3 | one row per half, dummy, M3, MB3, M3, MB3, MB3, M3, MB3, M3, dummy |
| Bias outputs | each p/n pair interleaved in one row in units of one or two fingers, dummies at the ends |
| Substrate | one net (vss), a ptap1 strip beside every transistor row |
| Mode pins | two inverters a pin at the left end of the bias strip, under the decoupling; enable, low_gain and fast_settle enter on Metal2 at the left edge |
| Control nets | Metal1 tracks along the strip's upper band, dropping on Metal3 and entering each half on Metal2 as the ib wires do |
| RB1 bypass | between the ib1 wire and the g1 spine, joined to the spine by a 5 um Metal2 stub |
| Low gain | RFB beside Rf's nf end and the feedback pMOS on the d1 strap; CLG where decap1 was trimmed, on a d1 spur that passes under the d2 riser on Metal5 |
| Power-down | a pull-down with its own tie beside each ib wire; XOFFN1 and XOFFSTB by the start-up, XOFFVGP in the output rows' well |
| Stage-3 low gain | RL3LG and its pMOS right of CB3's riser on the d3 track, XST3 and RST3 beside them between the ib3 track and the vss rail |
| Ground returns | source sheets on Metal2 over dense Via2 to Via4 arrays, Metal3 to Metal5 down to the rail; 0.070, 0.138 and 0.192 ohm per half for M1, M2 and M3 by `layout/returns.py` |

`make devices` extracts the core and compares its transistors with the
schematic's fingers: the 172 RF fingers of the schematic come out as 172
devices with rfmode=1, and M3 (20 fingers on g3) and MB3 (4 on ib3) stay
separate devices in each half.

## Running

Two commands do the whole set-up on a fresh machine with ngspice, Icarus
Verilog, KLayout, the kit under `$PDK_ROOT` and `signoff` installed:

```
make sim      # draws the core and hardens the control block, then the typical benches and the logic bench
make check    # tests, the model's testbench and parameters, the flow, signoff run on every configuration, open items
```

`.ci/run` installs what these use (make, Icarus Verilog, pytest, numpy and the
klayout Python module) and runs `make check`. Other targets:

| Target | What it does |
|---|---|
| `make layout` | writes `build/gds/touwave_core.gds` |
| `make layout-png` | redraws `doc/touwave_core_layout.png` from the GDS |
| `make devices` | extracted transistors against the schematic, and the wiring capacitance of the main nets |
| `make stage1` | stage-1 sizing sweep at tt and ss_hot |
| `make device` | ft, gm/Id and NF_min of M1 at its bias |
| `make crossings` | shortest benches and the mode benches at the crossing corners, into `doc/records/crossings.md` |
| `make psr300`, `make startup300` | 300 mismatch samples, into `doc/records/` |
| `make results` | the last signoff run beside fresh schematic runs, into `doc/records/results.md` |
| `make supply` | least gain and ripple at 1.08, 1.2 and 1.32 V at tt, ss_hot and ss_cold, into `doc/records/supply.md` |
| `make headroom` | stage currents, Vds against Vdsat at 1.08 V and device sizes, into `doc/records/headroom.md` |
| `make returns` | each stage's estimated source return (`layout/returns.py`) in series on a copy of the extraction, ac and noise at tt, into `doc/records/returns.md` |
| `make params` | the model's thirteen parameter files, into `build/model/params` (copy to `model/params` when they change) |
| `make model-test`, `make model-test-verilator` | the model's known-answer testbench in Icarus or Verilator |
| `make model-sweep` | the model's ICP and IIP3 across the band at every corner, with spot checks on the transistors, into `doc/records/model_sweep.md` |
| `make plots` | the datasheet's curves from the last whole signoff run, into `doc/plots` |
| `make gainswitch` | the gain-switching bench at ss_cold, into `doc/records/gain_switch_ss_cold.md` (`make params` reads it) |
| `make wakeup-matrix` | the wake-up bench in both modes at every corner, into `doc/records/wakeup_matrix.md` (`make params` reads it) |
| `make wakeup-off` | the wake-up after offs of 2 to 256 ns at ss_hot and ss_cold, into `doc/records/wakeup_off.md` |
| `make wakeup-mismatch` | 30 mismatch samples of the wake-up at ss_hot, into `doc/records/wakeup_mismatch_ss_hot.md` |
| `make flow` | the control block through the kit's stock OpenROAD flow, into `build/flow` |
| `make synth` | the flow's synthesis alone, for the logic bench |
| `make logic-test` | the control block's testbench on the RTL and the synthesised netlist |
| `make timing` | the control block's timing diagram, `doc/plots/ctrl_timing.png` |

The records take from 2 to 25 minutes each and are not part of CI.

The project needs `signoff`, the sign-off command, which judges every row
against the specification's locked limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off. A failing check whose item stands in
`signoff/pending` turns the verdict into SIGNOFF OPEN; the list's other rows
(a stretch row, a crossing case, a block not built) are printed by `make
check` and gate nothing.

### Run times

The whole of `.ci/run` took 14 min 49 s wall and 80.9 CPU-minutes (79.8 user,
1.1 system) on 8 cores from a clean clone with an empty HOME (2026-12-25),
against the 90 CPU-minute budget. A second clean-clone run the same day, after
the low-gain and crossing tone comparisons of the model bench were merged into
one helper, gave the same figures but took 17 min 47 s wall and 98.0
CPU-minutes (96.8 user, 1.2 system; `signoff run` of `signoff/touwave.toml`
604 s). Every bench took more CPU in it (`make params` about 29 CPU-minutes),
so the budget is met in one run and missed in the other. The times below are
from the first. Of the wall time, about 350 s went before `signoff run`:
the installs, the tests, the model's testbench, `make params` and `make flow`.
`make params` fits thirteen parameter files side by side, 80 to 111 s each
and about 20.6 CPU-minutes in all. The `signoff run` of `signoff/touwave.toml`
took 521 s (spec 361 s, faults 159 s) and that of `signoff/touwave_core.toml`
17 s (DRC 11 s, LVS 4 s, extraction 3 s, spec 6 s, fault 6 s).

The run folders of that CI run give each bench's time, with up to eight runs
beside each other, so a run alone is somewhat faster. The longest transients
are budgeted in steps:

| Bench | Runs | Steps at tt | Time at tt (s) | CPU in the run (min) |
|---|---|---|---|---|
| wakeup | 4 corners, full and one-clock off in one transient | 6,899 (6,774 to 7,044) | 118 | 8.1 |
| gain_switch | tt | 6,679 | 129 | 2.1 |
| p1db | tt, both modes | 3,868 high gain, 4,713 low gain | 50 and 78 | 2.1 |
| off | 4 corners | 813 (798 to 851) | 14 | 0.8 |
| lg_ac, noise in low gain | 4 corners each | ac and .noise | 4 and 11 | 1.1 |
| power | tt, both modes | one transient to 3.5 us | 22 | 0.4 |
| model | 4 corners | 9,461 | 173 | 11.7 |
| model_crossing | 12 crossings | 282 to 289 | 6 to 7 | 1.2 |
| logic | RTL and synthesised netlist, 300 request edges each | | 91 | 1.5 |
| flow | reads the reports of `make flow` | | under 1 | 0 |

The other large ones are function (86 to 98 s a corner, 5,960 steps at tt),
start-up (10 to 12 s after a 20 ns ramp, 23 to 25 s after a 50 us ramp, and
30 mismatch samples at ss_cold), and the faults' copies with their builds
(the model at tt 159 s, function at tt 94 s, the logic bench 91 s, the eight
start-up runs side by side 156 s). The extraction splits every transistor
into its fingers, 316 transistors against 64 transistor instances on the
schematic, which makes each transient step several times slower.

## Files

| Path | Content |
|---|---|
| `cells/touwave.spice` | top: core and the four inductors (`touwave_tanks`) |
| `cells/touwave_core.spice` | both halves, bias reference and decoupling (the drawn unit) |
| `cells/lna_half.spice` | one half: three stages, feedback, bias replicas, low-gain branches, RB1 bypass, pull-downs |
| `cells/bias_ref.spice` | beta multiplier, start-up, power-down, six current outputs |
| `cells/mode_pins.spice` | two inverters on each of enable, low_gain and fast_settle |
| `cells/ind_q10.spice` | lumped inductor, Q = 10 at 4 GHz |
| `layout/touwave_core.py` | the drawn core from the kit's PCells |
| `layout/rules.py` | our own measurement of LU.b and the wide-metal spacing |
| `layout/returns.py` | each stage's source return estimated from the drawn GDS |
| `layout/devices.py`, `layout/picture.py` | extracted devices against the schematic, layout picture |
| `benches/` | ngspice decks, fixtures, post scripts and the record script |
| `measure/` | measurement module used by the post scripts |
| `signoff/` | configurations, locked limits, open items and the crossing corners |
| `tests/` | measurement and rule tests, their cases and the planted faults |
| `model/` | real-number model, its parameter generator and files, its benches and testbench |
| `logic/` | control block RTL, its testbenches, the flow's configuration, constraints and hooks, the flow report reader |
| `doc/datasheet.md` | the datasheet |
| `doc/plots/` | the datasheet's curves, drawn by `doc/plots.py` |
| `doc/design_review.rst` | review findings and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |
| `doc/records/` | records of the runs outside CI, generated by `benches/record.py` |
