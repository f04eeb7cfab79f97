Design review
=============

The plan was reviewed before any circuit existed, by reading it against the
specification and the kit's model files. Nine faults were found, each with a
case that fails a row of the specification. A second reading added three cases
(10 to 12), a review of the first cut two more (13 and 14), and a review of the
drawn core's ground returns one more (15). The review of the modes plan
(power-down, wake-up and the low-gain step) added five cases (16 to 20), and
the review of the drawn core and the model four, of which the ground returns
are case 15 and the others 21 to 23. The review of the modes as built added
three cases (24 to 26), and a comparison of the model at the crossings one
(27). The table keeps each case, how bad it is, what was
changed, and the run or test that now covers it.

Figures below come from ``signoff run signoff/touwave.toml`` on the extracted
layout of ``touwave_core`` on 2026-12-24, unless the entry names another run.
Cases 1 to 14 keep the figures of the run that closed them; cases 15 to 26
quote the last run, with the mode devices and the widened returns drawn.
Records of the runs outside CI are in ``doc/records``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - 1
     - Stagger tanks inside the band form one hump near 4 GHz. The band edges
       fall 6 to 8 dB below the peak product, so ripple is about 4 dB and the
       band minimum misses 12 dB at ss_hot.
     - High (gain, ripple)
     - Stage-1 tank near 3 GHz with a loaded Q near 1 (L1 8 nH, de-Q R1 of
       rppd), stage-2 tank near 5 GHz (L2 7 nH). The gain is taken as the band
       minimum. Measured ripple is 1.84 dB at tt and at most 1.89 dB at any
       corner, least gain 17.95 dB (ss_cold).
     - ``ac`` bench at all four corners, printing each stage's gate-to-drain
       gain at 3.1, 4.0 and 4.8 GHz. Stage 1 reads 16.0 / 14.7 / 12.6 dB and
       stage 2 10.6 / 12.8 / 13.4 dB at tt. ``make crossings`` with every MIM
       10 % high and low against tt transistors reads 20.6 and 19.5 dB of
       least gain and 1.64 and 2.10 dB of ripple
       (``doc/records/crossings.md``).
   * - 2
     - The noise budget was added in dB and sat below the floor of a
       shunt-feedback input. Rf, M1 and the later stages give 4.9 to 5.8 dB at
       tt against 5 dB.
     - High (NF)
     - Budget kept in noise factors. The first cut has M1 at 225 um and
       4.7 mA (gm1 47 mS from the ``device`` bench, not the planned 65 mS,
       because S11 and power left no room for more) and Rf near 520 ohm
       rather than 250 to 400 ohm, which lowers its own term. NF is 3.33 dB
       at tt and 3.95 dB at ss_hot on the extraction (3.62 and 4.26 dB on
       the schematic), so the stretch figure of 3.5 dB at tt is met on the
       extraction only; row 13 explains the gate-resistance part of that.
     - ``noise`` bench at every corner prints each device group's noise
       factor share at 3.1, 4.0 and 4.8 GHz, grouped by the nets each device
       touches, so the extraction reads the same. At 4.8 GHz and tt: M1 0.51,
       Rf 0.23, M2 0.15, M3 0.06, RL3 0.06.
   * - 3
     - Supply ripple reaches both M3 gates through the stage-2 tank and Cc3,
       and a small MB3 leaves 6 to 8 % stage-3 mismatch, so PSR is 19 to
       22 dB against 25 dB.
     - High (PSR)
     - Cc3 of 0.18 pF against RB3 puts the stage-3 high-pass near 2.7 GHz,
       far above 100 MHz. M3 and MB3 are four instances each at L = 0.26 um,
       MB3 a fifth of M3, interleaved in one row with dummies once drawn. The
       g3 ripple is 1.24 to 1.27 mV a side and the worst of 30 samples is
       41.1 dB on the extraction.
     - ``psr`` bench, 30 seeds at tt, printing each half's g3 ripple and
       stage-3 gain and their mismatch (within -4.1 to +4.4 % on the
       extraction). ``make psr300``: 38.4 dB at worst over 300 samples.
   * - 4
     - A noisy source resistor with an instance temperature is offset by tnom
       in ``.noise``, so NF reads wrong away from 27 C.
     - High (NF bench)
     - Source resistors are noiseless (``noisy=0``) and NF is
       1 + S_in / (4 k T0 100 ohm) in the measurement module.
     - pytest: the matched 3 dB pad reads 2.72, 3.09 and 3.49 dB at -20, 27
       and 85 C within 0.02 dB through the same code.
   * - 5
     - The model row compared a run with itself, so it could never fail.
     - Medium
     - The model's parameters come from the corner's ac sweep (4 GHz left
       out of the fit), ``.noise`` and a compression sweep at 3.5 GHz, all from
       the operating point. The model, run in Icarus, is compared with the
       transistors' transient 4 GHz gain after the function bench's power-up.
     - ``model`` bench on the extraction: 0.011 to 0.023 dB at the four
       corners. The planted fault ``startup_injector_gate`` (the start-up
       injector's gate on its own source, in schematic and layout) leaves
       the operating point and the fit unchanged, and the model row fails by
       about 70 dB at every corner in the ``signoff run`` fault step.
   * - 6
     - The function bench at the tone's 2 ps step over its 3 us power-up
       would take over a million steps, and the plan's CPU sum was near the
       limit.
     - Medium
     - The power-up runs at a 2 ns step limit, the tone part follows with
       truncation-error control (``trtol=1``). Only rows at typical carry
       planted faults.
     - The function bench prints its step count (5,907 to 5,944 at the four
       corners on the extraction). The whole ``.ci/run`` from a clean
       clone took 17 min 28 s wall and 73 CPU-minutes with the model, its
       parameter runs and its fault (2026-12-24); each bench's time is in
       the README.
   * - 7
     - The bias filter's capacitor sat on the diode side, so the real time
       constant (RB1 times the RF-gate capacitance) reached 514 ns at
       ss_cold and the 20 ns ramp settled in 2.9 us.
     - High (start-up)
     - RB1 is a 15 kohm rhigh against about 5.4 pF, 80 ns at nominal values
       (row 14). Settling is timed from the end of the ramp.
     - ``startup`` bench on the extraction, ss_cold with a 20 ns ramp:
       stage 1 settles in 1.24 us, stage 2 in 0.93 us and stage 3 in
       0.91 us. ``make crossings`` at ff transistors, -20 C, resistors and
       capacitors wcs: 0.99 us.
   * - 8
     - The kit draws L mismatch per instance with a fixed sigma, so short
       single devices spread stage-3 gain by 5 to 10 % and PSR falls near
       20 dB. Extraction may merge parallel devices.
     - High (PSR)
     - M3 and MB3 at L = 0.26 um, four separate instances each, drawn as
       separate PCells in one interleaved row.
     - ``psr`` bench on the extraction (row 3). ``make devices`` shows
       M3 as 20 single-finger devices on g3 and MB3 as 4 on ib3 in each half,
       none merged. ``make psr300``: 38.4 dB at worst over 300 samples.
   * - 9
     - S11 caps the M1 gate near 0.9 pF, so gm1 must come from current
       density, and the power row then binds.
     - Medium
     - M1 is 225 um from ten 22.5 um instances. Power is 20.83 mW at tt
       against 22 mW.
     - ``make stage1`` sweeps M1's width and current against S11, NF and
       power at tt and ss_hot (a schematic bench of stage 1 alone). At
       225 um and 4.6 mA it read -6.25 dB S11 single-ended at tt and
       2.78 dB stage-1 NF (2026-12-23). On the extraction the worst S11 is
       -7.25 dB (ss_cold).
   * - 10
     - The start-up row compared each current only with its own end value, so
       a reference that never starts passes with 0 us.
     - High (start-up)
     - Each settled current is compared with the started operating point of
       the same corner. A current that ends outside its 2 % band reports the
       whole 4 us window and ``started = 0``.
     - ``startup`` bench and the fault row ``startup_pullup_gate_settle``:
       the planted start-up slip reads 4 us and ``started = 0`` at six of the
       eight corner and ramp points of the ``signoff run`` fault step on the
       extraction (2026-12-24; the patch makes the slip in the schematic and
       the layout alike). With the 50 us ramp at tt and ss_hot the faulted
       reference starts from leakage and is read as started.
   * - 11
     - Gain from the pkg voltage hides the input mismatch loss. A 33 ohm
       input that still meets S11 loses up to 6 dB that the gain row never
       sees.
     - High (gain, ripple)
     - The ``ac`` and ``function`` benches also take gain against half the
       source EMF and report the lower minimum and the larger ripple. At tt
       the EMF gain is 20.09 dB against 20.89 dB from the pkg voltage.
     - ``ac`` and ``function`` benches at every corner.
   * - 12
     - The model's input quantity is undefined, and its gain, noise and
       compression use three different references, so a chip bench could be
       6 dB off in noise or signal.
     - High (model)
     - The model's input is the matched differential voltage, half the EMF.
       Gain is fitted against half the EMF, the noise density is .noise's
       EMF-referred density over four, and the saturation amplitude and cubic
       term are input amplitudes at the compression sweep's frequency.
     - ``make model-test``: the known-answer testbench checks the 4 GHz gain
       and its sign, the output noise density (within 0.5 dB, a wrong
       reference is 6 dB), the 1 dB compression point and the cubic term's
       third harmonic. pytest ``tests/test_params.py``: the noise conversion
       gives the same NF from either quantity. The ``model`` bench's own NF
       and ICP rows agree with the transistors within 0.041 and 0.33 dB.
   * - 13
     - NF and gain follow how the RF devices are split, not what is drawn.
       The kit's RF model (rfmode=1) adds 40 ohm of gate resistance to every
       instance, and the extraction makes each finger its own device, so the
       extracted M1 simulates about 1 ohm of gate resistance against 4 ohm
       on the schematic, with more gate capacitance. A schematic copy split
       into single-finger devices lost 1.2 dB of least gain (13.03 dB at
       ss_cold).
     - High (NF, gain, S11)
     - M1 is drawn with every finger contacted at both ends, two contacts
       a finger end, and wide straps, about 0.65 ohm by hand from the
       geometry against about 0.97 ohm simulated (50 fingers of 40 ohm plus
       8.7 ohm each), so the extracted NF does not flatter the drawn gate.
       RL3 went from 100 to 140 ohm for gain margin. The tanks were not
       re-centred, since the extraction leaves 5.95 dB of gain margin.
     - ``make devices``: 172 RF fingers in the schematic, 172 extracted
       devices with rfmode=1, M3 and MB3 separate. Every row on the
       extraction: least gain 17.95 dB, NF 3.95 dB and S11 -7.25 dB at
       their worst corners, stretch NF 3.33 dB at tt (3.62 dB on the
       schematic).
   * - 14
     - Start-up settles with almost no margin at ss_cold. RB1 of 27 kohm
       against 5.4 pF at g1 is about 295 ns there (rhigh at wcs and cold),
       so the 20 ns ramp settled in 1.86 us and 30 mismatch samples read up
       to 1.98 us against 2 us, before the extraction adds gate capacitance.
     - High (start-up)
     - RB1 halved to 15 kohm (80 ns at nominal values). Its noise current is
       0.3 % of the source's. Start-up under mismatch is the project's own
       row ``startup_mismatch_us``: 30 fixed-seed samples at ss_cold, 2 us.
     - On the extraction: 1.24 us at ss_cold after a 20 ns ramp, 1.32 us at
       worst of the 30 samples of the own row. ``make startup300``: 1.35 us
       at worst over 300 samples at ss_cold. The schematic read 1.24 us at
       ss_cold (``signoff sim``, 2026-12-24).
   * - 15
     - Ground returns of the drawn core, which a capacitance-only extraction
       hides. Each stage's source bus and substrate tie reached the vss rail
       through one narrow Metal3 strap. ``python3 layout/returns.py GDS
       --before`` on the earlier drawing estimates 0.34, 2.24 and 2.64 ohm
       per half for M1, M2 and M3, of which the vias on the source strips
       are 0.30, 0.34 and 1.13 ohm. With 0.34, 2.2 and 1.6 ohm in series with
       the sources on a copy of that extraction, the least gain fell from
       20.09 to 19.11 dB and NF rose from 3.33 to 3.51 dB at tt
       (``doc/records/returns_review.md``).
     - Medium (gain margin and the model's budget overstated)
     - Three drawings. The first gave the source pads Via1 columns over most
       of each finger, joined the M2 and M3 rows on Metal2 sheets over Via2
       arrays and took them down to the rail on Metal3 to Metal5: 0.21, 0.27
       and 0.26 ohm, and the least gain still moved by 0.20 dB. The second
       put the M1 sources on Metal2 sheets straight down to the rail: 0.09,
       0.26 and 0.26 ohm, 0.13 dB. The third takes the M2 and M3 drains past
       the fingers so that the source sheets cover them, moves the M2 row
       right to widen its strap to 10.7 um, adds via columns on the edge
       source strips and closes the return arrays to 0.22 um in one
       direction. The estimate (``layout/returns.py``, 0.088 ohm/sq on
       Metal2 to Metal5, 0.11 on Metal1, 9 ohm a via) is now 0.070, 0.138
       and 0.192 ohm per half.
     - ``make returns`` on the extracted layout at tt
       (``doc/records/returns.md``): with the estimates in series the least
       gain falls from 19.510 to 19.423 dB (0.088 dB), the ripple moves by
       0.002 dB, S11 by 0.009 dB and NF by 0.023 dB, all within 0.1 dB.
   * - 16
     - Low-gain ripple. With the load branch a 3 pF DC block, its 50 ohm
       swamps L1 at every frequency, so stage 1 loses the fall across the
       band that cancels the rise from d1 onward: 3.56 dB of low-gain ripple
       at tt against 3 dB.
     - High (low-gain ripple)
     - The load branch's MIM is a tilt element, CLG of 0.6 pF, which loads
       d1 more at the top of the band. Part of the step moved to stage 3
       for the low-gain noise (see the design failures), which leaves less
       to take from stage 1.
     - ``lg_ac`` bench at every corner, printing the low-gain stage gains
       at 3.1, 4.0 and 4.8 GHz: ripple 1.71, 2.25, 2.42 and 1.39 dB and a
       step of 12.02, 11.26, 12.47 and 12.68 dB at tt, ss_hot, ss_cold and
       ff_cold.
   * - 17
     - A feedback branch with its own MIM on g1 must recharge it at every
       start, which takes 2.1 to 3.8 us at ss_cold against the 2 us start-up
       and the 1 us wake-up. Each 30 fF added at g1 costs about 0.25 dB of
       S11 at 3.1 GHz.
     - High (start-up, wake-up, S11)
     - RFB runs from nf to d1 through a 25 um pMOS, both ends near vdd, so no
       new MIM or floating node sits at g1 and no charge moves at wake-up.
       The new loads at g1 are the feedback pMOS through Cf and the RB1
       bypass. L1 stays at 8 nH: re-centring to 7.6 and 7.8 nH for the
       switches at d1 cost 0.5 and 0.25 dB of S11 for 0.07 dB of gain, in
       ac runs at tt on copies of the bench that are not kept as a record.
     - On the extraction: start-up after a 20 ns ramp 0.76 us at ss_cold,
       0.84 us at worst of 30 samples; wake-up 0.30 to 0.56 us; high-gain
       S11 -8.33 dB at worst (ss_cold), 2.33 dB inside the limit; low-gain
       S11 -11.97 dB at worst.
   * - 18
     - Power-down left a 1/t tail: with the mirror off, only the replica
       diodes discharge the RF gates in subthreshold, 14 uA at 1 us and
       1.4 uA at 10 us at 85 C, and XPW alone draws about 1 uA whenever stb
       is held low.
     - High (off current)
     - A 1 um nMOS pulls each ib node to vss while enable is low, XPW's gate
       is en_b and XINJ is held off with stb at vss. The off current is
       taken from 2 us after enable falls, and the time to reach 1 uA is
       printed beside it.
     - ``off`` bench at every corner: 0.050, 0.100, 0.0004 and 0.033 uA,
       below 1 uA within 0.21 to 0.35 us. ``make crossings``: 2.53 uA at ff,
       85 C and 1.08 V and 1.26 uA at fs and 85 C, which is device leakage
       of the RF transistors at the hot fast crossings
       (``doc/records/crossings.md``).
   * - 19
     - The control block's ready signal behind its synchronisers, low_gain
       while off, and its wait after wake-up.
     - High (control logic)
     - Open: the control block is not built yet. The benches drive enable,
       low_gain and fast_settle directly, and ``signoff/pending`` lists the
       block.
     - None yet; the control block's self-checking bench will cover it.
   * - 20
     - CPU. A step on the extraction costs about 15 ms and a tone needs
       about 4.5 ps a step, so a wake-up with a tone through 1 us or a
       200 ns gain-switching tone would break the 90 CPU-minute budget.
     - Medium (CI time)
     - Wake-up is judged on the six stage currents with one 20 ns tone
       window at its deadline, gain switching on gated tone bursts at tt
       (ss_cold is a record outside CI), and the low-gain compression point
       on one stepped sweep. The high-gain sweep stops after -8 dBm, the
       model bench compares the committed parameters instead of refitting,
       and the slow start-up ramp takes at most 2,000 steps.
     - Step counts at tt: wakeup 5,830, gain_switch 10,053, p1db 7,563 in
       high gain and 11,536 in low gain, off 804, model 9,308. The whole of
       ``.ci/run`` on a clean clone: 12 min 49 s wall and 69.5 CPU-minutes,
       and 13 min 20 s and 76.8 CPU-minutes in a second run.
   * - 21
     - The model's IIP3. The fitted cubic expanded at every corner, and at
       the slow corners the Rapp curve cancelled part of its third-order
       product: the model read -2.82, +5.94, -8.34 and -4.47 dBm against
       the transistors' -5.96, -5.76, -8.54 and -6.47 dBm.
     - Medium (linearity records sent to the model)
     - The cubic term is sized from two-tone runs at 3.4/3.6 and 4.4/4.6 GHz
       and placed behind the first tank, and the Rapp curve's own IM3 is held
       at least 40 dB below the cubic's at -30 dBm a tone (45 to 50 dB in
       the committed files). The project's row ``model_iip3_error_db`` holds
       the model within 1 dB of a two-tone run at 3.9/4.1 GHz.
     - ``model`` bench at every corner: 0.54, 0.24, 0.25 and 0.54 dB at tt,
       ss_hot, ss_cold and ff_cold.
   * - 22
     - Agreement rows decided by the fit: ICP against the 3.5 GHz sweep that
       the saturation was solved to hit, NF against the same run near 4 GHz.
     - Medium (two rows that cannot fail)
     - ICP is compared at 4 GHz with a stepped sweep that the fit never
       uses, NF at 3.1 and 4.8 GHz against ``.noise`` there, and the
       datasheet says what each row compares.
     - ``model`` bench at every corner: ICP within 0.26 dB, NF within
       0.134 dB.
   * - 23
     - The README and datasheet gave the least gain's fall from 1.2 to
       1.08 V as 1.4 to 1.9 dB; their supply record read 1.32 to 1.60 dB.
     - Low
     - The text follows the record. The record was rerun on the drawing
       with the mode devices and the widened returns: 1.38, 1.31 and
       1.58 dB at tt, ss_hot and ss_cold.
     - ``make supply`` (``doc/records/supply.md``).
   * - 24
     - A short off pulse left the reference half reset. With enable low for
       16 ns from the started state at ss_hot, the 1 um XOFFVGP lifted vgp
       only to 0.70 V, XSENSE pulled stb back down, XINJ's kick ended early
       and the six currents settled 0.82 us after enable rose, against
       0.557 us in the wake-up record. The wake-up bench started every run
       from the DC off state, so a WAIT taken from it would raise ready early.
     - High
     - XOFFVGP is 8 um in four fingers, so vgp reaches vdd within one clock,
       and the control block holds enable low for at least OFF cycles. The
       wake-up bench holds a one-clock off (16.03 ns) after the started state
       in the same transient, and the wake-up row takes the worse case. At
       ss_cold the reference is reset in one clock, but g1 keeps its charge
       behind RB1 and the one-clock off wakes 55 ns later than the full off
       there, still within the slowest full off (``doc/failures.md``).
     - ``wakeup`` bench at every corner, worse of the full and one-clock
       off: 0.30, 0.557, 0.432 and 0.30 us at tt, ss_hot, ss_cold and ff_cold (one-clock off 0.30, 0.517, 0.432 and 0.30 us). ``make wakeup-matrix``: both modes, slowest 0.557 us
       (ss_hot, full off). ``make wakeup-mismatch``: 30 samples at ss_hot,
       one-clock off 0.546 us at worst. ``make wakeup-off``: least
       enable-low time 8 ns at ss_hot. FAST, WAIT and OFF taken from these.
   * - 25
     - Fault builds failed at random: the kit's PCell library writes each
       preprocessed module to the system temporary folder under a fixed name
       and deletes it after the import, so KLayout runs side by side deleted
       each other's files, and a clean-clone CI run read SIGNOFF FAIL with
       every row met.
     - High
     - Every KLayout run of the project gets its own temporary folder
       through TMPDIR.
     - ``make -B layout`` side by side in separate clones: 4 at once five
       times, 0 of 20 failed before and after; 8 at once ten times, 8 of 80
       failed before and 0 of 80 after (``doc/failures.md``). Every CI run
       builds the fault copies side by side.
   * - 26
     - Stability was shown in high gain only, though low gain adds a second
       feedback path (RFB and its switch beside Rf) and changes every
       stage's load.
     - Medium
     - The stability bench takes the mode as a parameter, and low gain has
       its own row, ``lg_stability_mu``, least mu at least 1 at every
       corner.
     - ``stability`` bench at low=1 at every corner: 1.0002, 1.0003, 1.0003 and 1.0001 at tt, ss_hot, ss_cold and ff_cold, at 10 MHz, the
       coupling capacitors' nearly lossless limit, as in high gain.
   * - 27
     - Model gain 1.4 to 3.0 dB off the extracted core at six supply and
       temperature crossings, since each file carried its corner's supply.
     - Medium
     - One parameter file per crossing from ``make params``.
     - ``model_gain_crossings_db``: 0.018 dB at worst.

Budgets changed by the first cut
--------------------------------

The simulation moved four budgets. Every limit is unchanged.

* Currents per half are 4.7, 2.2 and 1.0 mA at tt (``startup`` bench's
  operating point), not 5.5, 1.0 and 1.0 mA. With stage 2 at 1.1 mA (a
  ``signoff sim`` run at tt on a copy with the ib2 outputs cut to 50 um) the
  least gain fell to 13.4 dB and NF rose to 4.47 dB, which leaves no margin
  at the slow corners. M1 could not take more current within the power row.
* gm1 is 47.3 mS, not 65 mS or more: M1 is 225 um at 4.7 mA (``device``
  bench at tt: ft 32.4 GHz, NF_min 0.19 dB without the RF model's gate
  resistance). More gm1 at this width needs
  more M1 current, and power was already 20.85 mW against 22 mW (0.48 mA more
  per half at 1.2 V uses the whole margin); a wider M1 breaks S11. NF was
  met at every corner; the stretch NF was missed on the schematic.
* The mirror error is +26 % on M1 and +23 % on M2 at tt (replica currents
  from the ``bias_ref`` bench against the inductor currents), against +9 % in
  the plan. The replica ratios and reference currents are set for it.
* The stage-1 gate-to-drain gain is 3.7 to 6.3 across the band with Rf near
  520 ohm. Rf above 400 ohm was needed for the match once M1's Miller
  capacitance was counted (see the design failures).

The drawn core
--------------

The core is 250 um by 250 um. The schematic's estimated wire loads and MIM
plate parasitics left ``lna_half.spice`` when the core was drawn; the
extraction now supplies them. The table compares the old estimates with the
extracted capacitance of the P half's nets (``make devices``, the sum of every
extracted wiring capacitor on the net, 2026-12-24).

=====  ==============  ==============================
Net    Estimate (fF)   Extracted (fF), of it to vss
=====  ==============  ==============================
g1     64              101, 83
d1     15              60, 46
g2     30              30, 25
d2     10              28, 21
g3     8               20, 18
d3     8               26, 16
out    34              21, 18
=====  ==============  ==============================

Only g2 lies within the plan's 20 %. Besides the MIM bottom plates that the
estimate held, g1 carries the Metal2 to Metal5 stack from Cin and the straps
that contact every M1 finger at both ends, and d1 and d2 carry the TopMetal1
risers to the tank ports. Every row is met on the extraction all the same.
Against the schematic without estimates (``doc/records/results.md``) the
least gain is 0.2 to 0.4 dB higher, the ripple about 0.5 dB larger and S11
about 0.3 dB worse at every corner.
