# Touwave

Touwave is a pseudo-differential low-noise amplifier for the 3.1 to 4.8 GHz
low band of a body-area-network UWB receiver, in IHP SG13G2 with sg13_lv MOS
on a 1.2 V supply. Each half has three common-source stages. Stage 1 is a
shunt-feedback input matched to 50 ohm per side, stages 1 and 2 carry
inductive loads tuned near the two band edges, and stage 3 drives the mixer
from a resistive load. A constant-gm beta multiplier with its own start-up
biases all six stages.

Every gain-setting resistor (Rf, the tank de-Q resistors, RL3) is rppd, the
same resistor that sets the reference. The reference holds each stage's gm
near a multiple of 1/R, so each stage gain is a resistor ratio and tracks over
process, supply and temperature. The `ac` bench prints each stage's gain at
3.1, 4.0 and 4.8 GHz at all four corners to show it.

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

All figures are from the schematic of `touwave_core` (kit devices, estimated
wire loads and MIM plate parasitics) with the lumped inductor models, in the
run `signoff run signoff/touwave.toml` of 2026-12-23. No layout is drawn yet,
so there is no extracted figure, and the real-number model is not built.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|---|
| Least gain, 3.1-4.8 GHz (dB) | 12 min | 16.58 | 15.25 | 14.20 | 17.72 | schematic |
| Gain ripple (dB) | 3 max | 1.26 | 1.42 | 1.42 | 1.25 | schematic |
| Worst S11 (dB) | -6 max | -8.55 | -8.29 | -8.22 | -8.60 | schematic |
| Worst NF (dB) | 5 max | 3.84 | 4.57 | 4.07 | 3.22 | schematic |
| NF stretch at tt (dB) | 3.5 max | 3.84 (unmet) | | | | schematic |
| Input 1 dB compression (dBm) | -22 min | -11.6 | | | | schematic |
| PSR, worst of 30 samples (dB) | 25 min | 42.1 | | | | schematic |
| Power (mW) | 22 max | 20.85 | | | | schematic |
| Transient gain at 4 GHz after power-up (dB) | 12 min | 17.65 | 16.44 | 15.41 | 18.65 | schematic |
| Least mu, 0.01-20 GHz | 1 min | 1.0002 | 1.0003 | 1.0003 | 1.0002 | schematic |
| Start-up settling, 20 ns ramp (us) | 2 max | 1.26 | 1.57 | 1.86 | 0.95 | schematic |
| Start-up settling, 50 us ramp (us) | 2 max | 0 | 0 | 0 | 0 | schematic |
| Model gain against the transistors (dB) | 1 max | not built | | | | |

Gain and ripple are the worse of two definitions: against the pkg voltage and
against half the source EMF, so a poor match cannot hide its loss. The least
mu sits at 10 MHz, where the coupling capacitors leave the two-port nearly
lossless, and the margin there is thin. Start-up settling is measured against
the started operating point of the same corner, so a reference that never
starts fails the row.

The open items, with their best figures and reasons, are in
`signoff/pending`.

## Running

Two commands do the whole set-up on a fresh machine with ngspice, the kit
under `$PDK_ROOT` and `signoff` installed:

```
make sim      # the typical benches, each figure printed
make check    # measurement tests, signoff run on every configuration, open items
```

`.ci/run` installs what these use (make, pytest, numpy) and runs `make check`.
`make stage1` prints the stage-1 sizing sweep at tt and ss_hot, and
`make device` the ft, gm/Id and NF_min of M1 at its bias.

The project needs `signoff`, the sign-off command, which judges every row
against the specification's locked limits. Its last line is the verdict, and
only SIGNOFF PASS is signed off. While items stand in `signoff/pending` the
verdict is SIGNOFF OPEN.

### Run times

Wall times on 8 cores, one ngspice thread a run, from `signoff sim` at tt:
ac 2 s, noise 4 s, power 6 s, function 24 s (about 5,900 steps), startup 22 s
for both ramps, psr 5 s for 30 samples, stability 3 s, p1db 177 s,
bias_ref 1 s, inductor 2 s, device 3 s, stage1 3 s. The whole of `.ci/run`
took 4 min 35 s wall and 14 CPU-minutes on this machine from a clean clone
with an empty HOME (2026-12-23), against the 90 CPU-minute budget; the spec
step of `signoff run` took 232 s and its fault step (two fault rows) 38 s.

## Files

| Path | Content |
|---|---|
| `cells/touwave.spice` | top: core and the four inductors |
| `cells/touwave_core.spice` | both halves, bias reference and decoupling (the unit to be drawn) |
| `cells/lna_half.spice` | one half: three stages, feedback, bias replicas |
| `cells/bias_ref.spice` | beta multiplier, start-up, six current outputs |
| `cells/ind_q10.spice` | lumped inductor, Q = 10 at 4 GHz |
| `benches/` | ngspice decks, fixtures and post scripts |
| `measure/` | measurement module used by the post scripts |
| `signoff/` | configuration, locked limits and open items |
| `tests/` | measurement tests, their cases and the planted fault (judged by two fault rows) |
| `doc/design_review.rst` | review findings and the runs that cover them |
| `doc/failures.md` | design failures met, with cause and fix |
