# Design failures

Each note gives what failed, why, and what was changed. Figures come from
schematic runs at typical (tt, 1.2 V, 27 C) unless a note says otherwise.

## Stage-1 tank above the band
With L1 = 5 nH the stage-1 tank resonated above 4.8 GHz with the capacitance
at d1, so M1 saw an inductive load across the band. Through Cgd that gives the
input a negative resistance: raising Rf to about 1 kohm took S11 above 0 dB.
L1 was raised to 8 nH, which puts the tank near 3 GHz as planned.

## Miller capacitance capped the match
A stage-1 gain of about 12 (gate to drain) multiplied M1's Cgd to nearly 1 pF
at the gate. With Cgs that is about 31 mS of susceptance at 4 GHz, and the
real part of the input impedance then cannot exceed 1/(2B), near 16 ohm per
side. S11 was -3.7 dB. The stage-1 gain was brought down to 4 to 6 with a
de-Q resistor across L1 and Rf near 520 ohm, and M1 to 225 um.

## Gate resistance of the RF model
The kit's RF model (rfmode=1) adds a fixed gate resistance of about 40 ohm to
every instance, whatever its finger count. A single 250 um M1 with rfmode=1
read 7.0 dB of noise figure against 4.3 dB with rfmode=0. M1 is built from ten
separate instances, so the term divides by ten; M2 and M3 are split the same
way. The RF devices keep rfmode=1 so the noise figure carries the gate term.

## Mirror error larger than budgeted
The plan expected about +9 % from M1's drain at vdd against its replica at
Vgs. With ideal replica currents the first cut read +28 % on M1 and +49 % on
M2 (L = 0.13 um, DIBL and channel-length modulation, and M2's replica at a
different current density). The replica ratios and reference currents are
set for the measured error, and M2's replica now has M2's finger width.

## Too much gain for the compression row
An early sizing reached 27 dB with 3.0 dB noise figure. At -22 dBm that gain
asks for about 0.3 V peak per side at the output, beyond the swing stage 3
can give linearly from 1 mA. The gain is held between 15 and 21 dB across the
band, with at least 18 dB from the pkg node to the M3 gate.

## Function bench step count
Forcing breakpoints every 4 ps with an unconnected pulse source during the
tone made ngspice cut its step after each breakpoint: 40,642 steps, 0.5 ps
during the tone, and over two minutes of CPU. The pulse was removed; the
truncation-error control with trtol=1 resolves the tone instead.

## Beta multiplier with a floating branch
The first bias reference took the drains of the MN2 devices to a net of
their own instead of the pMOS diode (vgp). The loop was open: the outputs gave
about 1.5 % of their currents, and at ff_cold the start-up node stayed high.
The bias_ref bench showed it at its first run. MN2 now drains into vgp, and
the outputs read 222, 111 and 172 uA at tt.

## Gain lost on finger-by-finger devices
The extraction simulates every RF finger as its own device. A schematic copy
with each RF instance split into single-finger devices (and the old wire-load
estimates) read 13.03 dB of least gain at ss_cold, 1.2 dB less than the
schematic, which left 1 dB of margin before any real wire load. RL3 was raised
from 100 to 140 ohm, which gave back 2.1 dB on that copy at ss_cold. Stage 3
now gives -1.5 to +0.6 dB into the mixer pair, and the extra gain also lowers
the noise of stage 3 and the mixer's resistors referred to the input.

## Transient sweeps held every node
The p1db bench kept every node of thirteen 10 ns transients. On the copy with
single-finger devices one run grew past 2.8 GB. The transient benches (p1db,
function, power) now save only the nodes that their figures use.

## Probes lost on the extracted core
The decks instantiated the top cell `touwave`, with the core one level down.
signoff maps inner probes such as `v(xcore.xhp.g1)` to the extraction's net
names (`xhp_g1`) only below an instance of the listed cell in the deck itself,
so on the extraction every deck stopped at the bias `.nodeset` with a syntax
error. The decks now place `touwave_core` and the four inductors
(`touwave_tanks`) at their own top level.

## Circuit fault invisible on the drawn core
The planted start-up fault patched only `cells/bias_ref.spice`. Once the rows
ran on the extraction the patched schematic no longer matched the unchanged
layout, so the extraction came without schematic net names and both fault rows
stopped with an error instead of a miss. The patch now makes the same slip in
both views and the fault rebuilds the layout first.

## Own rule measurement refused as a bench
signoff refused the figures of the rule measurement because the command never
read `$SIGNOFF_NETLIST`, so nothing tied the measured GDS to the extracted cell.
`layout/rules.py` now takes the extracted netlist and fails unless its ports
equal the port labels of the measured cell.

## Start-up margin at ss_cold
With RB1 at 27 kohm the stage-1 bias settled through about 295 ns at ss_cold
(rhigh at wcs and cold), so a 20 ns supply ramp settled in 1.86 us against
the 2 us row, and mismatch samples reached 1.98 us on the schematic alone.
RB1 was halved to 15 kohm. On the extraction ss_cold now settles in 1.24 us,
and 1.35 us at worst over 300 mismatch samples.

## Model high-pass that the data cannot see
The first model carried two coupling high-passes. Fitted to the ac sweep from
1 to 10 GHz, one corner went to 1e-86 Hz while the other settled near
0.65 GHz: Cc2 against RB2 sits near 130 MHz, far below anything the band
shows, and the fit's matrix turned singular. The model now has one high-pass,
and its gain fits the sweep within 0.06 dB across the band at every corner.

## Model with no third-order term
A Rapp curve alone fitted the compression sweep well at tt (p = 6.5), but a
Rapp curve with p above 1 has no cubic term, so the model's two-tone IIP3
came from its 13th-order term and meant nothing. The sweep also shows the
transistors expanding by up to 0.77 dB (ss_cold) before they compress. The
nonlinearity now starts with a cubic term of either sign, held at its peak
when compressive so the curve never folds back, before the Rapp curve. At tt
and 4 GHz the model's IIP3 is still 3.1 dB above a two-tone run on the
extracted core, which the datasheet states.

## Parameter files compared before they were built
The model bench first wrote the corner's parameter file for signoff's
[[rebuilt]] comparison. signoff runs that comparison before the benches, so on
a clean build it found no file. `make check` now builds the files with the
`params` bench (`make params`, every corner at once, about 2 minutes) before
`signoff run`, and the model bench writes its own fit only into its run folder.

## Compression sweep too slow on the extraction
A stepped 3.5 GHz tone of 14 ns with reltol=1e-4 took 105 s at tt on the
extracted core, which with the function stimulus broke the model bench's
3-minute budget. With reltol=1e-3 it takes 53 s and no gain of the sweep moves
by more than 0.05 dB.

## CI near its CPU budget
With the model bench, its parameter runs and its fault, the clean-clone CI
took 85.8 CPU-minutes against the 90-minute budget, and the p1db sweep alone
ran 1,051 s. The p1db bench now runs at reltol=1e-3 instead of 1e-4: 542 s at
tt on its own instead of 838 s, with the compression point at -14.574 dBm
instead of -14.564 dBm.

## Narrow ground returns
The extraction holds capacitance only, so nothing showed that each stage's
sources reached the vss rail through one narrow Metal3 strap and a single via
column on every source strip. From the drawn geometry the returns were 0.34,
2.2 and 2.6 ohm per half for M1, M2 and M3 (`layout/returns.py --before`), and
in series with the sources on a copy of the extraction they cost 0.98 dB of
least gain at tt (`doc/records/returns_review.md`). The source pads now run
further along the fingers, the M2 and M3 rows join their sources on a Metal2
sheet, and wide Metal3 to Metal5 sheets carry M2 and M3 down to the rail and
the MIM bottom plates. The estimate is 0.21, 0.27 and 0.26 ohm, which still
costs 0.2 dB (`doc/records/returns.md`), mostly in the Via1 columns on the
source strips.

## Ground returns still over the bar
After the first widening, the M1 sources moved onto Metal2 sheets that drop
straight to the rail, and Metal5 joined the upper M1 bus and the M2 bus. The
estimate fell to 0.09, 0.26 and 0.26 ohm per half, and the least gain still
moved by 0.13 dB at tt. A drawing with the M2 and M3 drains taken past the
fingers, shorter M1 drain pads and the M2 row moved right reached 0.076,
0.160 and 0.239 ohm, and 0.101 dB. The largest terms were still the single
via columns on the source strips and Via2 to Via4 arrays at 0.29 um both
ways. The edge source strips now carry extra via columns over the gaps
between devices, and the return arrays close to 0.22 um in one direction,
which V1.b1 and Vn.b1 allow. The estimate is 0.070, 0.138 and 0.192 ohm, and
the least gain moves by 0.088 dB (`doc/records/returns.md`).

## rhigh terminal too short for a via
The rhigh PCell gives each terminal only 0.26 um of Metal1, so the layout
script found no room for a Via1 on the lower terminal of RHOLD. The Metal1 now
runs 0.7 um past the terminal and the via sits on that extension, as RB1's
connection to the ib1 track already did.

## Model IIP3 from the compression sweep
The model's cubic term was fitted to the 3.5 GHz compression sweep, where the
transistors expand before they compress, so it came out expansive at every
corner. At the slow corners the Rapp curve's order of 2.5 then cancelled part
of its third-order product. Against two-tone runs on the extraction
(-5.96, -5.76, -8.54 and -6.47 dBm at tt, ss_hot, ss_cold and ff_cold) the
model read -2.82, +5.94, -8.34 and -4.47 dBm and followed no 3:1 slope. The
cubic term is now sized from two-tone runs on the extraction at 3.4/3.6 and
4.4/4.6 GHz and sits behind the first tank, and the Rapp curve's own IM3 is
held 40 dB below the cubic's at -30 dBm a tone. The model bench compares the
IIP3 with a two-tone run at 3.9/4.1 GHz that the fit never uses.

## Low-gain noise with the whole step in stage 1
The first low-gain cut took the whole 12 dB step in stage 1, with the load
branch and the feedback resistor both at d1. Stage 1 was left with about 3 dB
of gain, so M2, M3 and RL3 showed at the input: the low-gain NF read 10.62 dB
at tt and 11.28 dB at ss_cold on the schematic against 10 dB. The step is now
split. Stage 1 keeps the feedback resistor and a lighter load branch, and a
pMOS switch puts RL3LG across RL3 for the rest.

## Low gain drew more than high gain
With RL3LG switched across RL3, d3 rose in low gain and M3's output
conductance raised its current, so low gain drew 1.0017 times the high-gain
power at tt. An nMOS driven by lg now steers part of MB3's reference current
into a rhigh resistor to vss (XST3, RST3), and low gain draws 2 % less than
high gain.

## Injector source on n1
With XINJ's source on n1, the MN1 diode held the injector's Vgs near threshold
at wake-up, and vgp took 0.4 us to come down at ss_cold, most of the 1 us
budget. XINJ's source is now on vss for full drive, and XSENSE still holds stb
within 20 mV of vss once the loop runs.

## A tone through the whole wake-up
A 4 GHz tone running from enable's edge put its own ripple on the six stage
currents, so the 2 % band judged the tone as much as the bias, and the run
needed steps of a few ps for the whole microsecond. The tone now runs in one
20 ns window that closes at the 1 us deadline, and a second source cancels it
after 80 whole periods so the steps grow again.

## Wake-up run stopped on its step
With a 5 ps print step over 2.1 us, the wake-up transient stopped with
"timestep too small" at the enable edge. It now prints at 50 ps with a 2 ns
step limit and lets the truncation-error control resolve the edge and the
tone.

## CI over its CPU budget with the modes
With the mode benches, the model's two-tone fits and its fault, `signoff run
signoff/touwave.toml` alone took 113.6 CPU-minutes (20 min 14 s wall), against
90 for the whole CI. By run folder the model bench took 23 minutes at four
corners and again 19 in its fault's copy, because it refitted every parameter
that `make params` had already fitted; the 50 us start-up ramps took most of
the start-up bench's steps at 5 ns; and the gain-switching bursts held the tone
20 ns after each edge that settles in about 2 ns. The model bench now runs the
committed parameters, which signoff's rebuilt check holds equal to a fresh
fit, its fault is judged on a model row at tt alone, the start-up step is
capped at 5 ns or a two-thousandth of the ramp, whichever is longer, and the
bursts last 10 ns after each edge. At tt the model bench went from about
350 s to 192 s and the gain-switching run from 14,158 to 10,053 steps, with
the same figures. Two clean-clone CI runs then took 69.5 and 76.8
CPU-minutes.

## Injector fault that crashed instead of failing
With XINJ's source moved to vss, the planted fault first tied XINJ's gate to
n1. In the started state n1 sits near MN1's Vgs, so the faulty injector
conducted and pulled vgp down as well; the model bench's compression
transient then stopped with "timestep too small" at d2p, and signoff counts a
crash as no catch. The fault now puts the gate contact on XINJ's own source
strip, a reference that simply never starts, and the model's gain row fails
by about 74 dB at tt.

## Crossings record stopped by a missed row
`signoff sim` exits non-zero when a row is missed, and the record script took
that as a failed run. The off current misses 1 uA at the hot fast crossings,
so the first crossings run with the mode benches stopped without a record.
The script now records a run whose every row line reads met or missed, and
still stops on anything else.

## Fault builds that lost each other's PCell files
A clean-clone CI run failed with SIGNOFF FAIL though every row passed: the
fault `startup_pullup_gate` could not be built, with "FileNotFoundError: ...
bondpad_code_pre.py". The kit's PCell library writes each preprocessed module
into the system temporary folder under a fixed name and deletes it after the
import, and signoff builds the fault copies side by side, so one KLayout run
deleted another's file. Every KLayout run of the project (`make layout`,
`make layout-png`) now gets a temporary folder of its own through TMPDIR.
Side by side in separate clones, `make -B layout` failed as follows:

| Runs at once | Rounds | Before | With a TMPDIR a run |
|---|---|---|---|
| 4 | 5 | 0 of 20 | 0 of 20 |
| 8 | 10 | 8 of 80 | 0 of 80 |

Four at once did not show the race on this machine, so the eight-wide run was
added. Its eight failures lost `rfpmos_code_pre.py`, `via_stack_code_pre.py`
(four times), `bondpad_code_pre.py`, and the kit's own `ptap1_code.py` and
`pnpMPA_code.py`.

## Pending list hidden by a failed step
`make check` ran the unit tests, the model test, the fit and the flow as
prerequisites, so a failure there stopped make before the pending list was
printed. The recipe now runs those steps itself and prints the list in every
case before it passes the failure on.

## Unknown outputs that were not there
The control block's testbench first checked its outputs with `$isunknown` on a
concatenation of the four 1-bit outputs. Icarus 13 returned 1 for it with
every bit at 0 or 1, so every cycle counted as an unknown output. The check
now reduces the outputs with XOR and compares the result with `1'bx` by case
equality, which is 1 exactly when a bit is X or Z.

## Std-cell models that Icarus refused
The kit's std-cell Verilog models hold `ifnone` before edge-sensitive paths
in their specify blocks, which Icarus 13 refuses. The logic bench copies the
cell models into its run folder with the keyword dropped and reads the kit's
primitive models ahead of them. Icarus does not simulate specify blocks
unless asked to, so the copy changes nothing that the run sees.

## No synthesised netlist where expected
The logic bench first read `1_synth.v` from the flow's results, which this
version of the flow does not write. It now reads `1_2_yosys.v`, the netlist
that floorplanning takes in, and fails when that file is missing.

## Flow steps taken as done after a failure
A flow step that fails still leaves its log, and the flow's make then takes
the step as done on the next run, so a rerun went on from a broken netlist.
`make flow` now empties `build/flow` first.

## A one-clock off that left the reference half reset
With enable low for 16 ns from the started state at ss_hot, the 1 um
XOFFVGP lifted vgp only to 0.70 V, so the mirror still conducted, n1 rose
and XSENSE pulled stb back down before XINJ had finished its kick; the six
currents then settled 0.82 us after enable rose, against 0.557 us from a
full off (the review of the modes as built). The wake-up bench started every
run from the DC off state and never saw it. XOFFVGP is now 8 um in four
fingers, which brings vgp within a few mV of vdd in one clock, and the bench
holds a one-clock off after the started state in the same transient, the
row taking the worse case. After the change a one-clock off wakes in
0.517 us at ss_hot (`make wakeup-matrix`), and 30 mismatch samples there
give 0.546 us at worst (`make wakeup-mismatch`).

## A one-clock off at ss_cold still wakes later than a full off
At ss_cold a one-clock off wakes in 0.432 us against 0.378 us from a full
off, and only offs of 128 ns and longer are no slower (`make wakeup-off`,
`doc/records/wakeup_off.md`). A copy of that record's 16.03 ns run at
ss_cold with the reference's nodes saved (not committed) shows the reference
reset in the one clock: at the end of the off vgp is within 1 mV of vdd and
n1 and stb are under 10 uV, and vgp, n1 and stb follow the full-off restart
to within a few mV from 50 ns on. What differs is g1, which keeps about
0.56 V behind RB1 through a short off, so the stage-1 current reaches its
level from above and enters its 2 % band later. No change was made: the
wake-up after any swept off of at least 4 ns at ss_cold is under the slowest
full-off wake-up of the four corners (0.557 us, ss_hot), which sets WAIT, and
the control block holds enable low for at least one clock.

## Low-gain fit that left the sampling band
The first `make params` with a low-gain set stopped at ss_hot and ss_cold
with "math domain error": a Levenberg-Marquardt step on the low-gain ac sweep
threw a section's corner past half the sampling rate, where the prewarp's
tangent has no value. A step that raises is now refused like a step that
does not improve the fit. With that, the low-gain high-pass corner ran down
towards 0 Hz (7.6e-14 Hz at tt), where the section's pole sits on z = 1. The
coupling capacitors are the same in both modes, so the low-gain set now keeps
the high-gain fit's corner and fits the other five; the in-band residual is
0.026 to 0.050 dB (`make params`).

## Ready too close to the slowest wake-up under mismatch
WAIT was first set to 25 cycles, so that ready came 705 ns after enable,
26.5 % past the slowest nominal wake-up (0.557 us at ss_hot). The 30-sample
record at ss_hot then read 0.584 us at worst for the full off, which leaves
only 20.7 %. WAIT is now 27 cycles: ready comes 737 ns after enable, 32 %
past the nominal and 26 % past the mismatch worst.

## A tone start stepped over at a crossing
The first `make crossings` after the one-clock off was added read a wake-up
gain error of 0.213 dB at tt_mim_high after the short off, against 0.068 dB
after the full off, though every current had settled by 0.30 us. The
record showed one 5 ns step from 2.0715 to 2.0765 us over the tone's start
at 2.074 us: a sine sets no reliable breakpoint at its delay, so the first
periods of the burst were not resolved and their start-up ran into the
window. Copies of the run (not committed) with the window closing 0.737 and
1.5 us after enable read 0.064 and 0.212 dB, which is the same step and not
the circuit. A corner of a pwl source at the tone's start itself made it
worse (18.9 dB of error): steps landing on whole periods of the tone saw a
flat sine and grew. The wake-up, gain-switching and function benches now put
a pwl corner 100 ps before each tone's start, off the tone's period; the
tt_mim_high copy then read 0.068 dB for both cases, with 549 steps more.
The function gains at the four corners are unchanged to 0.001 dB, the
gain switching at tt moved from 2.2046 to 2.1982 ns, and `make crossings`,
`make gainswitch` and `make wakeup-matrix` were run again with the new
benches; the matrix's times are unchanged, and its gain error at ss_cold in
low gain after the full off fell from 0.121 to 0.005 dB, the same fault. The off-time and mismatch records (`make wakeup-off`,
`make wakeup-mismatch`) were not: their times come from the currents before
the marker, and their gain errors lie between 0.065 and 0.093 dB.

## A deck tidy that the deck's test did not follow
The p1db deck's first step, the -40 dBm reference of both modes, was
rewritten without the mode choice, and the test that reads the deck's powers
against the post script's then failed on the next `make test` (252 of 253).
The test now reads the first step as shared by both modes.

## Model files that carried their corner's supply
The model had one parameter file per corner, and each carried its corner's
supply: 1.08 V in both ss files, 1.2 V in tt and 1.32 V in ff_cold. The core's
gain follows the supply by 2.2 to 3.0 dB from 1.08 to 1.32 V, so at a crossing
on the other supply end the file named for the process and temperature was
off by the supply's effect. The own row `model_gain_crossings_db` read 2.97 dB
at worst (ss, 1.32 V, -20 C) and missed 1 dB at seven of the twelve crossings
of 1.08 and 1.32 V with -20 and 85 C. Nothing had compared the model away from
the four corners. `make params` now fits a file at each crossing from the
core's runs there, and the row reads 0.018 dB at worst (`signoff sim
signoff/touwave.toml model_crossing`, extracted core).
