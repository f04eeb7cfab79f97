# Touwave datasheet

Touwave is a pseudo-differential low-noise amplifier for the 3.1 to 4.8 GHz
low band of a body-area-network UWB receiver, in IHP SG13G2 with sg13_lv MOS
on a 1.2 V supply. It takes the antenna's balanced 100 ohm signal through the
package and drives the receiver's mixer switch pair. Each half has three
common-source stages: a shunt-feedback input stage matched to 50 ohm per side,
a second stage, both with inductive loads tuned near the band edges, and a
resistively loaded third stage. A constant-gm beta multiplier with its own
start-up biases all six stages, and every gain-setting resistor is the same
rppd as the reference's, so each stage gain is close to a resistor ratio.

The IP is the drawn core `touwave_core` (250 um by 250 um) and four tank
inductors (8 nH on d1p and d1n, 7 nH on d2p and d2n, Q of 10 at 4 GHz), which
stay outside the core. The pads, their ESD diodes and the bond wires belong to
the chip.

## Block diagram

```
          pad+ESD   Cin        stage 1               stage 2              stage 3       Cout
 pkgp --1nH--+------||---+--- M1 ---d1--||-- M2 ---d2--||-- M3 ---d3--------||--- outp --> mixer pair
             |           |    |    L1   Cc2    |    L2   Cc3    |    RL3
             |           +-Rf-Cf          (tanks near 3.1 and 5.0 GHz)
             |           RB1 from MB1       RB2 from MB2         RB3 from MB3
 pkgn --1nH-- ... mirror image ...                                                   --- outn
                                bias_ref: beta multiplier + start-up, six current outputs
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | RF input, one side each, AC coupled inside by Cin (3.76 pF); connect to the pads after their ESD diodes |
| outp, outn | output | RF output into the mixer switch pair, AC coupled inside by Cout (2.41 pF) |
| d1p, d1n | tank | stage-1 drains; an 8 nH inductor from each to vdd, carrying the stage-1 current |
| d2p, d2n | tank | stage-2 drains; a 7 nH inductor from each to vdd |
| enable | input | CMOS level; high runs the amplifier, low powers it down |
| low_gain | input | CMOS level; high selects low gain |
| fast_settle | input | CMOS level; high bypasses RB1 for a fast wake-up |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | also the substrate |

The inductors carry the stage currents (about 4.9 and 2.3 mA a side at tt), so
their series resistance and the supply route must be sized for them. Each
mode pin drives one inverter of a 1 um nMOS and a 2 um pMOS, and a second
inverter behind it drives the switches of both halves. With enable strapped
to vdd and the other two pins to vss, the amplifier starts by itself whenever
vdd rises, as before the modes were added.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -20 to 85 C |
| Source | 100 ohm differential, through 1 nH and 0.1 ohm bond wires and about 40 fF of pad per side |
| Load | mixer switch pair per side: two sg13_lv_nmos (w = 4 um, l = 0.13 um) held on, each into 2 kohm of rppd |
| Supply current | 17.4 mA at tt |

The benches use exactly these conditions. S11 and noise figure are referred to
the source side of the bond wires (the pkg nodes), and gain is taken against
both the pkg voltage and half the source EMF, the lower of the two counting.

## Results

The figures are from the extracted layout of `touwave_core` (every transistor
finger by finger, with the drawn wiring capacitance) and the lumped inductor
models, in `signoff run signoff/touwave.toml` of 2026-12-25 (`make check` in
the clean-clone CI run),
unless the source column says otherwise. Every row is judged in high gain
(enable at vdd, low_gain and fast_settle at vss, each through 1 kohm). The
model rows compare the SystemVerilog model with the same extracted core at
each corner, in the same run.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Least gain, 3.1-4.8 GHz (dB) | 12 min | 19.51 | 18.22 | 17.04 | 20.47 | extracted |
| Gain ripple (dB) | 3 max | 1.15 | 1.34 | 1.37 | 1.17 | extracted |
| Worst S11 (dB) | -6 max | -8.75 | -8.40 | -8.33 | -8.93 | extracted |
| Worst NF (dB) | 5 max | 3.44 | 4.13 | 3.68 | 2.86 | extracted |
| NF stretch at tt (dB) | 3.5 max | 3.44 | | | | extracted |
| Input 1 dB compression at 4 GHz (dBm) | -22 min | -13.82 | | | | extracted |
| PSR at 100 MHz, worst of 30 samples (dB) | 25 min | 39.66 | | | | extracted |
| Power (mW) | 22 max | 20.83 | | | | extracted |
| Transient gain at 4 GHz after power-up (dB) | 12 min | 20.54 | 19.40 | 18.24 | 21.46 | extracted |
| Least stability factor mu, 0.01-20 GHz | 1 min | 1.0003 | 1.0004 | 1.0004 | 1.0002 | extracted |
| Start-up after a 20 ns ramp (us) | 2 max | 0.52 | 0.70 | 0.76 | 0.33 | extracted |
| Start-up after a 50 us ramp (us) | 2 max | 0 | 0 | 0 | 0 | extracted |
| Start-up after a 20 ns ramp, worst of 30 samples (us) | 2 max | | | 0.84 | | extracted |
| Model gain at 4 GHz against the transistors (dB) | 1 max | 0.028 | 0.030 | 0.026 | 0.016 | model and extracted |
| Model NF at 3.1 and 4.8 GHz against the transistors (dB) | 0.5 max | 0.080 | 0.123 | 0.134 | 0.066 | model and extracted |
| Model ICP at 4 GHz against the transistors (dB) | 1 max | 0.023 | 0.262 | 0.052 | 0.122 | model and extracted |
| Model IIP3 at 4 GHz against the transistors (dB) | 1 max | 0.54 | 0.24 | 0.25 | 0.54 | model and extracted |
| Model low-gain gain at 4 GHz against the transistors (dB) | 1 max | 0.024 | 0.058 | 0.011 | 0.001 | model and extracted |

The PSR figure is the worst of 30 fixed-seed mismatch samples, and 300
samples outside CI give 39.65 dB at worst (`doc/records/psr_300.md`). Start-up
is timed from the end of the supply ramp until all six stage currents stay
within 2 % of the started operating point. The start-up row under mismatch
(ss_cold, the slowest start-up corner) and the last four model limits are the
project's own. Over 300 samples the start-up is 0.85 us at worst
(`doc/records/startup_300.md`). Ten crossing corners outside the four above
(fast and hot at 1.08 V, the skewed processes, passives against transistors)
meet every high-gain row with at least 17.3 dB of gain
(`doc/records/crossings.md`).

## Modes

Three CMOS pins set the mode. Each enters through two inverters of kit
transistors, so a pin presents one small gate and every switch sees a sharp
edge. With enable low the other two pins have no effect.

| Mode | enable | low_gain | fast_settle | Amplifier |
|---|---|---|---|---|
| Off | 0 | any | any | reference, start-up and every stage off, each ib node pulled to vss |
| High gain | 1 | 0 | 0 | the amplifier of the results above |
| Low gain | 1 | 1 | 0 | about 12 dB less gain at 4 GHz, match kept |
| Wake-up | rising | any | 1 for 300 ns | RB1 bypassed, so g1 follows its replica at once |

Power-down. With enable low the reference's loop is held at its zero-current
state (vgp at vdd, n1 at vss), the start-up's pull-up XPW and injector XINJ
are off, and a 1 um nMOS pulls each replica node ib1 to ib3 to vss. The RF
gates then fall through RB1 to RB3 within a few hundred ns and no static path
is left.

Wake-up. When enable rises the start-up circuit starts the reference as it
does at a supply ramp. The stage-1 bias filter (RB1 against about 5.9 pF at
g1) is the slow part, so while fast_settle is high an nMOS and a pMOS of 2 um
each bypass RB1. The benches raise fast_settle with enable and release it
300 ns later, and the control block holds it for 19 clocks (304.5 ns).

Low gain. The step is shared between stage 1 and stage 3, because taking it
all in stage 1 left the later stages' noise behind too little gain. In stage 1
a load branch (CLG 0.6 pF, RLG and a 20 um nMOS switch to vss) loads d1, and a
second feedback resistor RFB runs from nf to d1 through a 25 um pMOS, so the
input match holds. In stage 3 a 20 um pMOS puts RL3LG across RL3, and a 1 um
nMOS steers part of MB3's reference current into a rhigh resistor to vss, so
low gain draws 2 % less than high gain. The feedback pMOS and the stage-3
switch sit with both ends near vdd, so they have full overdrive and carry no
DC. The load branch's MIM is a tilt element: it loads d1 more at the top of
the band, which keeps the low-gain ripple near the high-gain one.

The mode rows are the project's own, judged on the extracted core in the same
run as the results above. The pins are driven through 1 kohm with 100 ps
edges.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Gain step at 4 GHz, high minus low (dB) | 10 to 14 | 12.02 | 11.26 | 12.47 | 12.68 | lg_ac |
| Low-gain ripple, 3.1-4.8 GHz (dB) | 3 max | 1.71 | 2.25 | 2.42 | 1.39 | lg_ac |
| Low-gain worst S11 (dB) | -6 max | -15.41 | -12.97 | -11.97 | -17.06 | lg_ac |
| Low-gain worst NF (dB) | 10 max | 7.61 | 8.54 | 8.57 | 6.73 | noise |
| Low-gain input 1 dB compression at 4 GHz (dBm) | -8 min | -2.30 | | | | p1db |
| Low-gain power over high-gain power | 1.0 max | 0.981 | | | | power |
| Gain switching, either edge (ns) | 50 max | 2.20 | | | | gain_switch |
| Supply current from 2 us after enable falls (uA) | 1 max | 0.050 | 0.100 | 0.0004 | 0.033 | off |
| Time for the supply current to fall below 1 uA (us) | | 0.26 | 0.32 | 0.35 | 0.21 | off |
| Wake-up, six stage currents within 2 %, worse of a full and a one-clock off (us) | 1 max, 0.5 stretch | 0.30 | 0.56 | 0.43 | 0.30 | wakeup |
| 4 GHz gain at the 1 us deadline against its final value, worse case (dB) | 0.5 max | 0.063 | 0.076 | 0.069 | 0.054 | wakeup |
| Low-gain least mu, 0.01-20 GHz | 1 min | 1.0002 | 1.0003 | 1.0003 | 1.0001 | stability |

The high-gain power is 20.83 mW and the low-gain power 20.43 mW at tt. Gain
switching is 2.20 ns from high to low gain and 1.96 ns back, timed until a
-40 dBm tone stays within 0.5 dB of its final level. The tone runs only in
bursts from 2 ns before each edge to 6 ns after it and in a final window 40 to
48 ns after it; low_gain falls at the end of the first final window, so that
burst runs on through the second edge.
`make gainswitch` repeats the run at ss_cold (`doc/records/gain_switch_ss_cold.md`):
2.72 ns from high to low gain and 2.27 ns back.
Each wake-up run times two cases in one transient: enable rising from the DC
off state, and enable rising again after one 16.03 ns clock low from the
started state, the shortest off that the control block gives. The full off
wakes in 0.30, 0.557, 0.378 and 0.30 us and the one-clock off in 0.30, 0.517,
0.432 and 0.30 us at tt, ss_hot, ss_cold and ff_cold. Low gain wakes at most
9 ns later than high gain in either case, and 0.556 us at worst (ss_hot, full
off; `make wakeup-matrix`, `doc/records/wakeup_matrix.md`). The
wake-up stretch of 0.5 us is missed at ss_hot, where the stage-1 current
settles last, 0.26 us after fast_settle falls. The least enable-low time of
the core is 8 ns: after any off of 8 ns or more the wake-up is no slower than
the slowest full off (`make wakeup-off`, `doc/records/wakeup_off.md`).

The high-gain rows keep the margins that the modes must leave at their worst
corner: 5.04 dB of least gain (ss_cold), 0.87 dB of NF (ss_hot), 2.33 dB of
S11 (ss_cold) and 20.83 mW against 21 mW at tt.

## Control block

`logic/touwave_ctrl.sv` is the logic that runs the modes: two requests from the
receiver in, the core's three mode pins and a `ready` flag out, on the
receiver's 62.4 MHz clock (16.03 ns). It is synthesisable SystemVerilog,
hardened with the kit's standard cells by the stock OpenROAD flow
(`make flow`), and it sits beside the core, not inside its 250 um square.

| Port | Direction | Description |
|---|---|---|
| clk | input | 62.4 MHz clock |
| rst_n | input | active low, asynchronous; takes every output to 0 at once and is released on the second clock edge after it rises |
| enable_request | input, asynchronous | high asks for the amplifier on; enters through a two-flop synchroniser |
| low_gain_request | input, asynchronous | high asks for low gain; enters through a two-flop synchroniser |
| enable | output | to the core's enable pin |
| low_gain | output | to the core's low_gain pin |
| fast_settle | output | to the core's fast_settle pin |
| ready | output | high while the amplifier's output has settled in the requested mode |

Every output is a flip-flop of the block, so the core's pins see one clean edge
on a clock edge. In reset, and while the synchronised enable request is low,
every output is 0. The sequence:

- Wake-up. Once the synchronised enable request is high and enable has been
  low for at least OFF cycles, enable and fast_settle rise on one edge, with
  low_gain as requested. fast_settle falls FAST cycles later, and ready rises
  WAIT cycles after that, FAST + WAIT = 46 cycles (737.2 ns) after enable.
- Gain change. While enable is high, low_gain follows the synchronised
  request on the next edge; ready falls on that same edge and stays low for
  SETTLE cycles. A change during the wake-up only changes low_gain.
- Power-down. When the synchronised enable request falls, every output falls
  on the next edge, and enable then stays low for at least OFF cycles.
- A request edge reaches the outputs two to three cycles after it arrives,
  and ready falls within three cycles of any request edge.

| Parameter | Value | Time | From |
|---|---|---|---|
| FAST | 19 | 304.5 ns | the 300 ns of fast_settle that every wake-up run holds (`wakeup` bench), rounded up to a whole clock |
| WAIT | 27 | ready 737.2 ns after enable | the slowest wake-up of both modes, from a full off and from a one-clock off, at every corner: 0.5572 us at ss_hot, high gain, full off (`make wakeup-matrix`, `doc/records/wakeup_matrix.md`), 32 % margin; the worst of 30 mismatch samples there, 0.5841 us (`make wakeup-mismatch`, `doc/records/wakeup_mismatch_ss_hot.md`), 26 % margin |
| SETTLE | 1 | 16.03 ns | the slowest gain switching, 2.72 ns at ss_cold (`make gainswitch`, `doc/records/gain_switch_ss_cold.md`), 5.9 times over |
| OFF | 1 | 16.03 ns | the core's least enable-low time, 8 ns at ss_hot: after any swept off of 8 ns or more the wake-up is no slower than the slowest full off (`make wakeup-off`, `doc/records/wakeup_off.md`), twice over |

All four records ran on the extracted core: the off-time and mismatch
records on 2026-12-24, the wake-up matrix and gain switching again on
2026-12-25 with each tone's start marked (`doc/failures.md`), with the same
times to the digits above. The core's
reference is fully reset within one clock at every corner: the wake-up after
a one-clock off is 0.30, 0.517, 0.432 and 0.30 us in high gain at tt,
ss_hot, ss_cold and ff_cold (0.228, 0.516, 0.441 and 0.30 us in low gain),
all within the slowest full-off wake-up. At ss_cold it is still 55 ns slower
than that corner's own full off, because g1 keeps its charge behind RB1
through a short off and the stage-1 current reaches its level from above;
only offs of 128 ns or more are no slower there. An off shorter than 8 ns,
which the block never gives, wakes in up to 0.79 us at ss_hot (2 ns).

![Control block and model at ss_hot](plots/ctrl_timing.png)

The diagram comes from `make timing`: `logic/tb_timing.sv` runs the block's
RTL around the real-number model with the ss_hot parameter file and a -40 dBm
tone at 4 GHz, through a wake-up, a gain change, a one-cycle dip of the enable
request and a power-down. The lower trace is the model's output peak.

### Checked on the model and the flow

The `logic` bench (`logic/bench.py`, `make logic-test`) runs the self-checking
testbench `logic/tb_touwave_ctrl.sv` in Icarus twice, on the RTL and on the
flow's synthesised netlist with the kit's std-cell Verilog models, around the
model with the ss_hot parameter file (the slowest wake-up). Seeded random
requests arrive at times asynchronous to the clock and are held from under
one cycle to well past the wake-up, with resets in mid-run. Each run checks
every output on every cycle against a cycle reference of the block, ready
falling within three cycles of any request edge, ready high only while the
model's 4 GHz output is within 0.5 dB of its final level in the mode of the
synchronised requests, zero output while off, and, as the reset test, no X
or Z on any output from the first clock edge after reset. In the `signoff
run` named above each run made 300 request edges, 19 resets and
8,112 clock cycles, with 1,135 level checks and 4,639 off checks,
and found 0 failures and 0 unknown outputs on both.

`make flow` runs the stock OpenROAD flow (platform ihp-sg13g2) from the RTL to
a routed block in `build/flow`, with `logic/config.mk`, the constraints
`logic/touwave_ctrl.sdc` (a 5 % derate, the clock at 16.03 ns) and the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty. The `flow` bench reads its
final reports:

| Figure | Value |
|---|---|
| Setup slack, worse corner (ns) | 1.64 (slow) |
| Hold slack, worse corner (ns) | 0.104 (fast) |
| Routing DRC and antenna violations | 0 |
| Block area (um^2) | 9,460 |
| Standard-cell area (um^2) | 1,315 |
| Cells | 71 |

The worst setup path is the 2 ns bound that the constraints put on each
asynchronous input up to its synchroniser's first flop, so that requests that
change together are taken within one clock of each other; the clocked paths
have 11.72 ns of setup slack at the slow corner and 0.10 ns of hold slack at
the fast one (`build/flow/reports/.../6_corner_slack.rpt` of the same `make
flow`).

The planted fault `ready_across_gain_change` leaves ready high on the edge
that switches low_gain, so the receiver could take samples at the old gain.
Its copy rebuilds the synthesised netlist, and the `logic` bench then reads
52 failures (26 on the RTL and 26 on the netlist), where the product reads 0.

## Curves

All curves are drawn by `make plots` (`doc/plots.py`) from the run folders of
the `signoff run` named above, on the extracted core.

![Gain against half the source EMF](plots/gain.png)
![S11](plots/s11.png)
![Noise figure](plots/nf.png)
![Compression at 4 GHz in both modes, tt](plots/compression.png)
![Stage currents after a 20 ns supply ramp, tt](plots/startup.png)
![Stage currents at wake-up, ss_cold](plots/wakeup.png)
![Gain switching, tt](plots/gain_switch.png)

## Gain against supply

The reference holds each stage's gm near a multiple of 1/R, but its current
still follows the supply a little, through the Vds of the mirror and the
core pair. From 1.2 V to 1.08 V every stage loses 0.43 to 0.65 dB (0.53 to
0.73 dB at ss_cold), and the least gain falls by 1.38 dB at tt, 1.31 dB at
ss_hot and 1.58 dB at ss_cold. Against the pkg voltage at 3.1, 4.0 and
4.8 GHz the gain falls by 1.38 to 1.87 dB, most at 3.1 GHz and ss_cold; the
least gain is the band minimum against half the EMF, and it falls less. Most
of the loss is flat across the band, and the ripple moves by 0.01 dB at most. The figures are from `make supply`
(`doc/records/supply.md`, the ac bench on the extracted core with only vdd
changed), in high gain.

| Corner | vdd (V) | Least gain (dB) | Ripple (dB) | Worst S11 (dB) |
|---|---|---|---|---|
| tt | 1.08 | 18.13 | 1.16 | -8.55 |
| tt | 1.2 | 19.51 | 1.15 | -8.75 |
| tt | 1.32 | 20.72 | 1.14 | -8.90 |
| ss_hot | 1.08 | 18.23 | 1.34 | -8.40 |
| ss_hot | 1.2 | 19.54 | 1.35 | -8.62 |
| ss_hot | 1.32 | 20.69 | 1.35 | -8.80 |
| ss_cold | 1.08 | 17.04 | 1.37 | -8.33 |
| ss_cold | 1.2 | 18.62 | 1.38 | -8.62 |
| ss_cold | 1.32 | 19.99 | 1.38 | -8.84 |

## Bias and headroom

Stage currents per half at the end of a 20 ns supply ramp and 4 us, on the
extracted core (`make headroom`, `doc/records/headroom.md`). The two halves
agree to four digits. The reference's own current counts its two mirror
branches and the start-up pull-up.

| Corner | M1 (mA) | M2 (mA) | M3 (mA) | Reference (uA) | Core and tanks (mA) |
|---|---|---|---|---|---|
| tt, 1.2 V | 4.853 | 2.270 | 1.028 | 42.1 | 17.36 |
| ss_hot, 1.08 V | 4.512 | 2.121 | 0.961 | 41.1 | 16.23 |
| ss_cold, 1.08 V | 3.024 | 1.418 | 0.668 | 27.9 | 10.91 |
| ff_cold, 1.32 V | 5.297 | 2.472 | 1.132 | 44.8 | 18.91 |
| tt, 1.08 V | 4.393 | 2.061 | 0.943 | 39.4 | 15.78 |

Headroom at 1.08 V is Vds less Vdsat (the kit model's vds and vdss) of the
finger with the least margin in each device, from an operating point of the
extracted core that matches the end of the power-up ramp within 1 %. pMOS
figures are magnitudes.

| Device | ss_hot | ss_cold | tt at 1.08 V |
|---|---|---|---|
| M1 | 0.813 | 0.883 | 0.826 |
| M2 | 0.850 | 0.905 | 0.861 |
| M3 | 0.714 | 0.823 | 0.753 |
| MB1, MB2, MB3 (replica diodes) | 0.404, 0.417, 0.346 | 0.464, 0.473, 0.405 | 0.385, 0.396, 0.330 |
| XO1, XO2, XO3 (mirror outputs) | 0.300, 0.275, 0.316 | 0.340, 0.321, 0.382 | 0.356, 0.332, 0.386 |
| MN1, MN2 (core pair) | 0.226, 0.288 | 0.291, 0.372 | 0.223, 0.360 |
| MP1, MP2 (mirror) | 0.443, 0.328 | 0.511, 0.391 | 0.507, 0.325 |

The least margin is the reference's MN1, 0.22 V. The mirror outputs keep at
least 0.275 V above Vdsat at 1.08 V.

## Device sizes

Per half, from the schematic; resistor values are the kit model's at tt and
27 C, MIM values from area and edge. The full list with every instance is in
`doc/records/headroom.md`.

| Stage | Devices |
|---|---|
| Stage 1 | M1 225 um / 0.13 um, ten RF instances of 5 fingers of 4.5 um; Rf 517 ohm with Cf 1.35 pF; R1 487 ohm across L1; Cin 3.76 pF |
| Stage 1 bias | MB1 13.5 um / 0.13 um (3 fingers); RB1 14.9 kohm rhigh; CB1 1.35 pF |
| Stage 2 | M2 80 um / 0.13 um, four RF instances of 4 fingers of 5 um; R2 430 ohm across L2; Cc2 2.17 pF |
| Stage 2 bias | MB2 5 um / 0.13 um; RB2 558 ohm; CB2 1.35 pF |
| Stage 3 | M3 40 um / 0.26 um, four RF instances of 5 fingers of 2 um; RL3 138 ohm; Cc3 0.183 pF; Cout 2.41 pF |
| Stage 3 bias | MB3 four instances of 2 um / 0.26 um; RB3 327 ohm; CB3 1.35 pF |
| Reference | MN1 4 um / 1 um, MN2 four of 4 um / 1 um; RREF 5.08 kohm rppd; MP1, MP2 20 um / 1 um; Cgp 2.41 pF |
| Start-up | XPW 0.5 um / 10 um pMOS, XSENSE and XINJ 2 um / 0.5 um |
| Mirror outputs | XO1 220 um, XO2 110 um, XO3 170 um, all / 1 um, one per half and stage |
| Low gain, stage 1 | CLG 0.603 pF, RLG 28.2 ohm and XSWLG 20 um nMOS from d1 to vss (RHOLD 32.7 kohm rhigh on the switch node); RFB 212 ohm and XSWFB 25 um pMOS from nf to d1 |
| Low gain, stage 3 | RL3LG 138 ohm and XSWL3 20 um pMOS from d3 to vdd; XST3 1 um nMOS and RST3 11.7 kohm rhigh from ib3 to vss |
| Power-down and wake-up | XOFF1 to XOFF3 1 um nMOS on ib1 to ib3; XOFFVGP, XOFFN1 and XOFFSTB 1 um in the reference; RB1 bypass XBYN and XBYP, 2 um each |
| Mode pins | per pin an inverter of 1 um nMOS and 2 um pMOS, then one of 2 um and 4 um |
| Decoupling | 22.7 pF of MIM between vdd and vss |

## Layout

![Drawn core](touwave_core_layout.png)

The P half sits above the bias strip and the N half is its mirror image below.
The inputs are on the left edge and the outputs on the right, the tank ports on
the top and bottom edges. vss runs on Metal3 and vdd on Metal4 along both sides
of the strip. The mode pins enter on Metal2 at the left edge beside the bias
strip, and their inverters sit at its left end. `signoff run
signoff/touwave_core.toml` passes DRC and LVS and extracts the core that every
figure above simulates.

The extraction holds capacitance only, so the stages' source returns to vss
are estimated from the drawn geometry (`layout/returns.py`, typical sheet and
via values of the kit): 0.070, 0.138 and 0.192 ohm per half for M1, M2 and
M3. With those in series with the sources on a copy of the extraction, the
least gain at tt falls by 0.088 dB and NF rises by 0.023 dB (`make returns`,
`doc/records/returns.md`), so the figures above are within 0.1 dB of a drawn
core with its real returns.

## Real-number model

`model/touwave.sv` is a discrete-time real-number model of the whole
amplifier for receiver simulations. Its input is the matched differential
input voltage, half the source EMF, so a tone of available power P from the
100 ohm source is a sine of amplitude sqrt(2 x 100 ohm x P) (4.47 mV at
-40 dBm). Its output is the differential voltage into the mixer switch pair.
Each rising clock edge takes one input sample and gives one output sample:

```
u[n] = vin[n] + sigma g[n]                      g: seeded standard normal, sigma = noise_v_rthz sqrt(fs / 2)
a[n] = gain BP1 (u)[n]                          bilinear sections, each prewarped at its own frequency
b    = a (1 + c a^2)                            c = cubic_per_v2 / |gain BP1(comp_hz)|^2
v[n] = BP2 HP (b)[n]
vout = v / (1 + |v / Vo|^(2p))^(1 / (2p))       Vo = vsat_v |H(comp_hz)|, p = rapp_p
```

BP1 and BP2 are the two tanks, (w0/Q) s / (s^2 + (w0/Q) s + w0^2), HP is the
coupling high-pass s / (s + wc), and H is the whole chain. The gain is
negative, because the three inverting stages invert the signal. The noise
density, the saturation amplitude and the cubic coefficient are all referred
to the model's input, so a change of gain moves the output noise and the
compression point with it, as in the transistors. The model adds only its own
noise; the source's (k T0 x 100 ohm in this quantity, 0.63 nV per root Hz at
290 K) is the testbench's to add.

The cubic term sets the model's IIP3, and the Rapp curve at the output sets
its compression. The Rapp order is chosen high enough that the curve's own
third-order product at -30 dBm a tone stays at least 40 dB below the cubic
term's (42 to 46 dB in the committed files), so small-signal products follow
the 3:1 slope of the cubic term alone.

The transistors' IIP3 is not flat across the band. Two tones 200 MHz apart at
-30 dBm each give the figures below on the extracted core (the model bench
in the `signoff run` of the results above). At three corners it rises from 3.5 to 4.5 GHz, as the
stage-1 tank near 3.1 GHz drives the later stages less, and at ss_hot it
falls. We place the cubic term behind the first tank, so that the model's
IIP3 rises with the tank as at the three corners, and size it from the
geometric mean of the pairs at 3.5 and 4.5 GHz, so that near 4 GHz it lands
halfway between them.

| Corner | 3.4 and 3.6 GHz (dBm) | 3.9 and 4.1 GHz (dBm) | 4.4 and 4.6 GHz (dBm) |
|---|---|---|---|
| tt | -6.45 | -5.29 | -5.30 |
| ss_hot | -4.60 | -5.36 | -5.75 |
| ss_cold | -9.28 | -7.38 | -6.14 |
| ff_cold | -7.27 | -5.81 | -5.48 |

The sample rate is 64 GS/s (15.625 ps). The band's third harmonics stay below
the 32 GHz Nyquist frequency, no odd harmonic up to the seventh of an in-band
tone folds back into the band, and 4 GHz is exactly one sixteenth of it, so a
4 GHz tone repeats every 16 samples.

| Port or parameter | Type | Description |
|---|---|---|
| clk | input logic | sample clock, 64 GHz; the model stops if the first period differs from 1/fs_hz by more than 0.1 % |
| vin | input real | matched differential input voltage (V), sampled at the rising edge |
| enable | input logic | the core's enable pin: while low the output is 0 and every filter is cleared; after it rises the output stays 0 for wake_s |
| low_gain | input logic | the core's low_gain pin: the low-gain set (names prefixed lg_) takes over switch_s after a change, with the filter states carried over |
| vout | output real | differential output voltage (V), updated at the rising edge |
| PARAMS | parameter | path of the parameter file of the condition to simulate (table below), read at time zero |
| SEED | parameter int | seed of the noise generator (xorshift64* with Box-Muller, the same in every simulator) |
| NOISE | parameter bit | 1 adds the input-referred noise, 0 leaves it out |

The gain follows the supply by 2.2 to 3.0 dB from 1.08 to 1.32 V and the
temperature by 0.5 to 1.2 dB from -20 to 85 C (the transistors' 4 GHz gains
in the crossing table below), so the model has one parameter
file for each process, supply and temperature in the table below. Each
process is fitted with the passives that the corners pair it with (typical
with tt, wcs with ss, bcs with ff). A file takes the corner's name where the
condition is one of the four corners, and otherwise the condition's, in the
style of the kit's Liberty names.

| Transistors and passives | 1.08 V, -20 C | 1.08 V, 85 C | 1.2 V, 27 C | 1.32 V, -20 C | 1.32 V, 85 C |
|---|---|---|---|---|---|
| tt, typical | `tt_1p08V_m20C` | `tt_1p08V_85C` | `tt` | `tt_1p32V_m20C` | `tt_1p32V_85C` |
| ss, wcs | `ss_cold` | `ss_hot` | | `ss_1p32V_m20C` | `ss_1p32V_85C` |
| ff, bcs | `ff_1p08V_m20C` | `ff_1p08V_85C` | | `ff_cold` | `ff_1p32V_85C` |

Every file in `model/params` is generated by `model/params.py`, through `make
params`, from runs of the extracted core at its own condition: an ac sweep, a
`.noise` run, a compression sweep at 3.5 GHz stepped from -30 to -8 dBm, and
the two-tone runs at 3.4 and 3.6 GHz and at 4.4 and 4.6 GHz. The low-gain set
comes from the same ac and `.noise` runs with low_gain high and a 3.5 GHz
compression sweep from -30 to 4 dBm; it keeps the high-gain set's coupling
high-pass (the same capacitors) and has no cubic term, since low gain has no
two-tone run, so its Rapp curve alone carries its compression. wake_s is the
corner's slowest wake-up in the wake-up matrix (`doc/records/wakeup_matrix.md`:
both modes, full and one-clock off). The matrix runs the four corners alone,
so the other nine files take its slowest wake-up, 0.557 us at ss_hot. switch_s
is the slowest gain switching, at ss_cold (`doc/records/gain_switch_ss_cold.md`),
in every file. The fits never see 4 GHz or the noise at the band edges, and
signoff checks in every run that the committed files equal the ones just
generated.

The low-gain compression sweep has no step between -30 and -4 dBm. In the two
ff files at 85 C the low-gain gain is already 1.6 and 1.3 dB down at -4 dBm,
so the fit puts the 1 dB point between those two steps, and the model's
low-gain compression point at 4 GHz is -14.0 and -9.8 dBm (1.08 and 1.32 V)
against -5.8 and -5.2 dBm from the p1db bench with low_gain high on the
extracted core (`signoff sim signoff/touwave.toml p1db --corner ff_cold --at
vdd=1.08,1.32 --at temp=85 --at low=1`). Low-gain compression in those two
files is therefore 4 to 8 dB pessimistic. The other files reach their 1 dB
point above -4 dBm, and at tt the model gives -2.57 dBm against the
transistors' -2.30.

```systemverilog
timeunit 1fs;
timeprecision 1fs;

logic clk = 0;
real  lna_in, lna_out;
logic lna_enable, lna_low_gain;   // from touwave_ctrl, or tied to 1 and 0

// 64 GS/s, 15625 fs a period
initial forever begin
  #7812 clk = 1;
  #7813 clk = 0;
end

touwave #(.PARAMS("model/params/tt.txt"), .SEED(3)) lna (
  .clk(clk), .vin(lna_in), .enable(lna_enable), .low_gain(lna_low_gain), .vout(lna_out));
```

The period must be a whole number of femtoseconds, so that every edge stays
exactly on the sample grid. `model/drive_touwave.sv` is a wrapper that runs the model over a
file of input samples; it is what the model bench uses.

### Agreement with the extracted core

The model bench (bench `model` of `signoff/touwave.toml`) runs the corner's
committed parameter file in Icarus and compares the model with runs of the
extracted core at the same corner that the fit never saw:

| Figure | Model | Transistors |
|---|---|---|
| Gain at 4 GHz | -40 dBm tone | the function bench's stimulus, a 100 ns power-up ramp from 0 V and the tone at 3 us |
| NF at 3.1 and 4.8 GHz | output noise with no input, over its gain there | `.noise` at those two points |
| ICP at 4 GHz | the same powers as the transistors | a tone stepped through -30, -16, -13 and -11 dBm |
| IIP3 at 4 GHz | the same two tones | 3.9 and 4.1 GHz, -30 dBm each, both products averaged in dB |
| Low-gain gain at 4 GHz | -20 dBm tone, low_gain high | a -20 dBm tone at 4 GHz with low_gain high, after its settling |
| Gain at 4 GHz at the crossings (bench `model_crossing`) | -40 dBm tone, the file of the crossing | a -40 dBm tone at 4 GHz from the operating point, on 5 ps steps |

The figures below come from `signoff sim signoff/touwave.toml model` at each
corner on the extracted core, in the `signoff run` of the results above, in
available source power.

| Corner | Model gain (dB) | Transistor gain (dB) | Model NF 3.1 / 4.8 GHz (dB) | Transistor NF 3.1 / 4.8 GHz (dB) |
|---|---|---|---|---|
| tt | 20.56 | 20.54 | 3.32 / 3.36 | 3.38 / 3.44 |
| ss_hot | 19.43 | 19.40 | 3.97 / 4.00 | 4.01 / 4.13 |
| ss_cold | 18.27 | 18.24 | 3.51 / 3.55 | 3.57 / 3.68 |
| ff_cold | 21.48 | 21.46 | 2.78 / 2.81 | 2.84 / 2.86 |

| Corner | Model ICP (dBm) | Transistor ICP (dBm) | Model IIP3 (dBm) | Transistor IIP3 (dBm) |
|---|---|---|---|---|
| tt | -13.69 | -13.71 | -5.83 | -5.29 |
| ss_hot | -14.34 | -14.60 | -5.13 | -5.36 |
| ss_cold | -11.27 | -11.32 | -7.63 | -7.38 |
| ff_cold | -13.50 | -13.38 | -6.35 | -5.81 |

The model's gain fits the ac sweep within 0.09 dB across the band at every
corner. Its noise density is the mean of the band inside its edges, so its NF
is nearly flat and reads 0.05 to 0.13 dB low at the band edges, most at
4.8 GHz, where the transistors' is highest. The IIP3 is within 0.54 dB of
the transistors' at every corner, and the model errs low (pessimistic) at
three of them.

| Corner | Model low-gain gain (dB) | Transistor low-gain gain (dB) | Difference (dB) |
|---|---|---|---|
| tt | 8.55 | 8.53 | 0.024 |
| ss_hot | 8.40 | 8.34 | 0.058 |
| ss_cold | 6.28 | 6.29 | 0.011 |
| ff_cold | 8.81 | 8.81 | 0.001 |

The bench `model_crossing` holds the gain at every crossing of 1.08 and
1.32 V with -20 and 85 C for each process, with the file that the table above
names for it, against 1 dB. The figures below come from that bench on the
extracted core, in the `signoff run` of the results above. Three of the
crossings are the ss_cold, ss_hot and ff_cold corners. There the tone starts
from the operating point rather than after the power-up, and the transistor
gain reads 0.03 to 0.05 dB above the corner table.

| Transistors | Supply (V) | Temperature (C) | File | Model gain (dB) | Transistor gain (dB) | Difference (dB) |
|---|---|---|---|---|---|---|
| tt | 1.08 | -20 | `tt_1p08V_m20C` | 18.47 | 18.48 | 0.012 |
| tt | 1.08 | 85 | `tt_1p08V_85C` | 19.55 | 19.56 | 0.005 |
| tt | 1.32 | -20 | `tt_1p32V_m20C` | 21.24 | 21.25 | 0.013 |
| tt | 1.32 | 85 | `tt_1p32V_85C` | 21.91 | 21.92 | 0.008 |
| ss | 1.08 | -20 | `ss_cold` | 18.27 | 18.29 | 0.018 |
| ss | 1.08 | 85 | `ss_hot` | 19.43 | 19.44 | 0.011 |
| ss | 1.32 | -20 | `ss_1p32V_m20C` | 21.23 | 21.24 | 0.011 |
| ss | 1.32 | 85 | `ss_1p32V_85C` | 21.90 | 21.91 | 0.003 |
| ff | 1.08 | -20 | `ff_1p08V_m20C` | 18.90 | 18.91 | 0.010 |
| ff | 1.08 | 85 | `ff_1p08V_85C` | 19.70 | 19.72 | 0.014 |
| ff | 1.32 | -20 | `ff_cold` | 21.48 | 21.49 | 0.011 |
| ff | 1.32 | 85 | `ff_1p32V_85C` | 21.95 | 21.95 | 0.003 |

The low-gain set fits its ac sweep within 0.026 to 0.050 dB across the band. The
power-down and the wake-up are modelled as delays: the output is zero while
enable is low and for wake_s after it rises, and then follows the set of the
pins at once, so a bench sees the output appear after the slowest wake-up of
its corner rather than grow as the transistors' does.

`make model-sweep` sweeps the model's ICP and two-tone IIP3 across the band at
every corner (`doc/records/model_sweep.md`) and checks them against the
twotone and p1db benches on the extracted core. With tones at 4.00 and
4.02 GHz, which the fit never saw, the model's IIP3 lies within 0.37 dB of the
transistors' at every corner (-5.83 against -5.69 dBm at tt), and at tt its
4 GHz compression point is -13.46 dBm against the p1db bench's -13.81 dBm.

The model's phase follows its sections only. The transistors lag it by a
further 45 to 70 degrees in band, about 30 ps of delay, which the model does
not carry.

`model/tb_touwave.sv` checks the model against known answers in CI (`make
model-test`, Icarus): the 4 GHz gain and its sign, the output noise density,
the 1 dB compression point and the cubic term's third harmonic, each tight
enough to catch a factor of 2 or an EMF-referred input; zero output while
enable is low, for wake_s after it rises and again after a second wake-up;
the low-gain gain from the start and after a switch; the old set held for
switch_s after a change; an unknown enable or low_gain pin counted and taken
as off; and every output finite. It also builds and passes in Verilator 5.046
(`make model-test-verilator`, 2026-12-24), with the same numbers on nine of
the ten checks; the unknown-pin check is reported as not run there, since
Verilator's two-state logic never carries X or Z to the model.
