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
models, in `signoff run signoff/touwave.toml` of 2026-12-24 (`make check`),
unless the source column says otherwise. The model rows compare the
SystemVerilog model with the same extracted core at each corner, from
`signoff sim signoff/touwave.toml model` of the same day after the model's
fit changed.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Least gain, 3.1-4.8 GHz (dB) | 12 min | 20.09 | 19.18 | 17.95 | 20.75 | extracted |
| Gain ripple (dB) | 3 max | 1.84 | 1.82 | 1.88 | 1.89 | extracted |
| Worst S11 (dB) | -6 max | -7.70 | -7.35 | -7.25 | -7.89 | extracted |
| Worst NF (dB) | 5 max | 3.33 | 3.95 | 3.51 | 2.81 | extracted |
| NF stretch at tt (dB) | 3.5 max | 3.33 | | | | extracted |
| Input 1 dB compression at 4 GHz (dBm) | -22 min | -14.57 | | | | extracted |
| PSR at 100 MHz, worst of 30 samples (dB) | 25 min | 41.12 | | | | extracted |
| Power (mW) | 22 max | 20.83 | | | | extracted |
| Transient gain at 4 GHz after power-up (dB) | 12 min | 21.30 | 20.26 | 19.15 | 22.12 | extracted |
| Least stability factor mu, 0.01-20 GHz | 1 min | 1.0003 | 1.0004 | 1.0004 | 1.0002 | extracted |
| Start-up after a 20 ns ramp (us) | 2 max | 0.91 | 1.16 | 1.24 | 0.70 | extracted |
| Start-up after a 50 us ramp (us) | 2 max | 0 | 0 | 0 | 0 | extracted |
| Start-up after a 20 ns ramp, worst of 30 samples (us) | 2 max | | | 1.32 | | extracted |
| Model gain at 4 GHz against the transistors (dB) | 1 max | 0.019 | 0.022 | 0.022 | 0.012 | model and extracted |
| Model NF at 3.1 and 4.8 GHz against the transistors (dB) | 0.5 max | 0.106 | 0.117 | 0.130 | 0.101 | model and extracted |
| Model ICP at 4 GHz against the transistors (dB) | 1 max | 0.17 | 0.002 | 0.038 | 0.040 | model and extracted |
| Model IIP3 at 4 GHz against the transistors (dB) | 1 max | 0.66 | 0.27 | 0.33 | 0.72 | model and extracted |

The PSR figure is the worst of 30 fixed-seed mismatch samples, and 300
samples outside CI give 38.4 dB at worst (`doc/records/psr_300.md`). Start-up
is timed from the end of the supply ramp until all six stage currents stay
within 2 % of the started operating point. The start-up row under mismatch
(ss_cold, the slowest start-up corner) and the last three model limits are the
project's own. Over 300 samples the start-up is 1.35 us at worst
(`doc/records/startup_300.md`). Ten crossing corners outside the four above (fast and hot at 1.08 V, the
skewed processes, passives against transistors) meet every row with at least
17.6 dB of gain (`doc/records/crossings.md`).

## Curves

All curves are drawn by `make plots` (`doc/plots.py`) from the run folders of
the `signoff run` named above, on the extracted core.

![Gain against half the source EMF](plots/gain.png)
![S11](plots/s11.png)
![Noise figure](plots/nf.png)
![Compression at 4 GHz, tt](plots/compression.png)
![Stage currents after a 20 ns supply ramp, tt](plots/startup.png)

## Gain against supply

The reference holds each stage's gm near a multiple of 1/R, but its current
still follows the supply a little, through the Vds of the mirror and the
core pair. From 1.2 V to 1.08 V the reference's own current falls 6 % at tt
and M1's current 9.5 %, so every stage loses 0.45 to 0.65 dB (0.53 to 0.73 dB
at ss_cold) and the least gain falls by 1.4 to 1.9 dB. Most of the loss is flat
across the band. Stage 1 loses slightly more at 3.1 GHz than at 4.8 GHz, and
the input match shifts with M1's lower gm, so the low band edge, where the
minimum already sits, drops furthest and the ripple grows by about 0.1 dB.
The figures are from `make supply` (`doc/records/supply.md`, the ac bench on
the extracted core with only vdd changed).

| Corner | vdd (V) | Least gain (dB) | Ripple (dB) | Worst S11 (dB) |
|---|---|---|---|---|
| tt | 1.08 | 18.72 | 1.94 | -7.58 |
| tt | 1.2 | 20.09 | 1.84 | -7.70 |
| tt | 1.32 | 21.28 | 1.77 | -7.78 |
| ss_hot | 1.08 | 19.18 | 1.82 | -7.35 |
| ss_hot | 1.2 | 20.50 | 1.73 | -7.48 |
| ss_hot | 1.32 | 21.65 | 1.66 | -7.58 |
| ss_cold | 1.08 | 17.95 | 1.88 | -7.25 |
| ss_cold | 1.2 | 19.55 | 1.78 | -7.43 |
| ss_cold | 1.32 | 20.91 | 1.70 | -7.56 |

## Bias and headroom

Stage currents per half at the end of a 20 ns supply ramp and 4 us, on the
extracted core (`make headroom`, `doc/records/headroom.md`). The two halves
agree to four digits. The reference's own current counts its two mirror
branches and the start-up pull-up.

| Corner | M1 (mA) | M2 (mA) | M3 (mA) | Reference (uA) | Core and tanks (mA) |
|---|---|---|---|---|---|
| tt, 1.2 V | 4.853 | 2.270 | 1.028 | 42.1 | 17.36 |
| ss_hot, 1.08 V | 4.512 | 2.120 | 0.961 | 41.1 | 16.23 |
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
| Decoupling | 22.7 pF of MIM between vdd and vss |

## Layout

![Drawn core](touwave_core_layout.png)

The P half sits above the bias strip and the N half is its mirror image below.
The inputs are on the left edge and the outputs on the right, the tank ports on
the top and bottom edges. vss runs on Metal3 and vdd on Metal4 along both sides
of the strip. `signoff run signoff/touwave_core.toml` passes DRC and LVS and
extracts the core that every figure above simulates.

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
-30 dBm each give the figures below on the extracted core (model bench runs
of 2026-12-24). At three corners it rises from 3.5 to 4.5 GHz, as the
stage-1 tank near 3.1 GHz drives the later stages less, and at ss_hot it
falls. We place the cubic term behind the first tank, so that the model's
IIP3 rises with the tank as at the three corners, and size it from the
geometric mean of the pairs at 3.5 and 4.5 GHz, so that near 4 GHz it lands
halfway between them.

| Corner | 3.4 and 3.6 GHz (dBm) | 3.9 and 4.1 GHz (dBm) | 4.4 and 4.6 GHz (dBm) |
|---|---|---|---|
| tt | -6.64 | -5.59 | -5.88 |
| ss_hot | -4.85 | -5.94 | -6.51 |
| ss_cold | -9.66 | -7.90 | -6.86 |
| ff_cold | -7.45 | -5.95 | -5.88 |

The sample rate is 64 GS/s (15.625 ps). The band's third harmonics stay below
the 32 GHz Nyquist frequency, no odd harmonic up to the seventh of an in-band
tone folds back into the band, and 4 GHz is exactly one sixteenth of it, so a
4 GHz tone repeats every 16 samples.

| Port or parameter | Type | Description |
|---|---|---|
| clk | input logic | sample clock, 64 GHz; the model stops if the first period differs from 1/fs_hz by more than 0.1 % |
| vin | input real | matched differential input voltage (V), sampled at the rising edge |
| vout | output real | differential output voltage (V), updated at the rising edge |
| PARAMS | parameter | path of the corner's parameter file, read at time zero |
| SEED | parameter int | seed of the noise generator (xorshift64* with Box-Muller, the same in every simulator) |
| NOISE | parameter bit | 1 adds the input-referred noise, 0 leaves it out |

The parameter files `model/params/tt.txt`, `ss_hot.txt`, `ss_cold.txt` and
`ff_cold.txt` are generated by `model/params.py`, through `make params`, from
runs of the extracted core at that corner: an ac sweep, a `.noise` run, a
compression sweep at 3.5 GHz stepped from -30 to -8 dBm, and the two-tone runs
at 3.4 and 3.6 GHz and at 4.4 and 4.6 GHz. The fits never see 4 GHz or the
noise at the band edges, and signoff checks in every run that the committed
files equal the ones just generated.

```systemverilog
timeunit 1fs;
timeprecision 1fs;

logic clk = 0;
real  lna_in, lna_out;

// 64 GS/s, 15625 fs a period
initial forever begin
  #7812 clk = 1;
  #7813 clk = 0;
end

touwave #(.PARAMS("model/params/tt.txt"), .SEED(3)) lna (.clk(clk), .vin(lna_in), .vout(lna_out));
```

The period must be a whole number of femtoseconds, so that every edge stays
exactly on the sample grid. `model/drive_touwave.sv` is a wrapper that runs the model over a
file of input samples; it is what the model bench uses.

### Agreement with the extracted core

The model bench (bench `model` of `signoff/touwave.toml`) fits the corner's
parameters, runs the model in Icarus and compares it with runs of the
extracted core at the same corner that the fit never saw:

| Figure | Model | Transistors |
|---|---|---|
| Gain at 4 GHz | -40 dBm tone | the function bench's stimulus, a 100 ns power-up ramp from 0 V and the tone at 3 us |
| NF at 3.1 and 4.8 GHz | output noise with no input, over its gain there | `.noise` at those two points |
| ICP at 4 GHz | the same powers as the transistors | a tone stepped through -30, -16, -13 and -11 dBm |
| IIP3 at 4 GHz | the same two tones | 3.9 and 4.1 GHz, -30 dBm each, both products averaged in dB |

The figures below come from `signoff sim signoff/touwave.toml model` at each
corner on the extracted core (2026-12-24), in available source power.

| Corner | Model gain (dB) | Transistor gain (dB) | Model NF 3.1 / 4.8 GHz (dB) | Transistor NF 3.1 / 4.8 GHz (dB) |
|---|---|---|---|---|
| tt | 21.32 | 21.30 | 3.23 / 3.26 | 3.33 / 3.28 |
| ss_hot | 20.28 | 20.26 | 3.83 / 3.87 | 3.95 / 3.91 |
| ss_cold | 19.18 | 19.15 | 3.38 / 3.41 | 3.51 / 3.46 |
| ff_cold | 22.13 | 22.12 | 2.71 / 2.74 | 2.81 / 2.75 |

| Corner | Model ICP (dBm) | Transistor ICP (dBm) | Model IIP3 (dBm) | Transistor IIP3 (dBm) |
|---|---|---|---|---|
| tt | -14.37 | -14.54 | -6.24 | -5.59 |
| ss_hot | -15.31 | -15.31 | -5.67 | -5.94 |
| ss_cold | -12.25 | -12.22 | -8.24 | -7.90 |
| ff_cold | -14.15 | -14.19 | -6.67 | -5.95 |

The model's gain fits the ac sweep within 0.06 dB across the band at every
corner. Its noise density is the mean of the band inside its edges, so its NF
is flat (the two model NF figures differ only by the estimate's scatter) and
reads 0.10 to 0.13 dB low at 3.1 GHz, where the transistors' is highest. The
IIP3 is within 0.72 dB of the transistors' at every corner, and the model
errs low (pessimistic) at three of them.

`make model-sweep` sweeps the model's ICP and two-tone IIP3 across the band at
every corner (`doc/records/model_sweep.md`) and checks them against the
twotone and p1db benches on the extracted core. SWEEP_SENTENCE

The model's phase follows its sections only. The transistors lag it by a
further 45 to 70 degrees in band, about 30 ps of delay, which the model does
not carry.

`model/tb_touwave.sv` checks the model against known answers in CI (`make
model-test`, Icarus): the 4 GHz gain and its sign, the output noise density,
the 1 dB compression point and the cubic term's third harmonic, each tight
enough to catch a factor of 2 or an EMF-referred input, and every output
finite. It also builds and passes in Verilator 5.046 (`make
model-test-verilator`), with the same numbers.
