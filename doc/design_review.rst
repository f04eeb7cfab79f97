Design review
=============

The plan was reviewed before any circuit existed, by reading it against the
specification and the kit's model files. Nine faults were found, each with a
case that fails a row of the specification. A second reading added three cases
(10 to 12). The table keeps each case, how bad it is, what was changed, and the
run or test that now covers it.

Figures below come from ``signoff run signoff/touwave.toml`` on the schematic
of ``touwave_core`` (with estimated wire loads and MIM plate parasitics) on
2026-12-23, unless the entry names a ``signoff sim`` run instead. No layout
exists yet, so nothing here is from an extraction.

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
       minimum. Measured ripple is 1.26 dB at tt and at most 1.42 dB at any
       corner, least gain 14.2 dB (ss_cold).
     - ``ac`` bench at all four corners, printing each stage's gate-to-drain
       gain at 3.1, 4.0 and 4.8 GHz. Stage 1 reads 16.0 / 13.8 / 11.4 dB and
       stage 2 10.6 / 12.7 / 13.2 dB at tt. The crossing run with the tank
       MIMs at both extremes is not built yet and is on the pending list.
   * - 2
     - The noise budget was added in dB and sat below the floor of a
       shunt-feedback input. Rf, M1 and the later stages give 4.9 to 5.8 dB at
       tt against 5 dB.
     - High (NF)
     - Budget kept in noise factors. The first cut has M1 at 225 um and
       4.7 mA (gm1 47 mS from the ``device`` bench, not the planned 65 mS,
       because S11 and power left no room for more) and Rf near 520 ohm
       rather than 250 to 400 ohm, which lowers its own term. NF is 3.84 dB
       at tt and 4.57 dB at ss_hot. The stretch figure of 3.5 dB at tt is
       missed and stays pending.
     - ``noise`` bench at every corner prints each device group's noise
       factor share at 3.1, 4.0 and 4.8 GHz. At 4.8 GHz and tt: M1 0.61,
       Rf 0.24, M2 0.22, RL3 0.12, M3 0.10.
   * - 3
     - Supply ripple reaches both M3 gates through the stage-2 tank and Cc3,
       and a small MB3 leaves 6 to 8 % stage-3 mismatch, so PSR is 19 to
       22 dB against 25 dB.
     - High (PSR)
     - Cc3 of 0.18 pF against RB3 puts the stage-3 high-pass near 2.7 GHz,
       far above 100 MHz. M3 and MB3 are four instances each at L = 0.26 um,
       MB3 a fifth of M3. The g3 ripple is 1.1 mV a side and the worst of 30
       samples is 42.1 dB.
     - ``psr`` bench, 30 seeds at tt, printing each half's g3 ripple and
       stage-3 gain and their mismatch (within -7.0 to +4.5 %).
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
     - The model compares with the transistors' transient 4 GHz gain at each
       corner. Not built yet.
     - Pending until the model exists, with its planted circuit fault.
   * - 6
     - The function bench at the tone's 2 ps step over its 3 us power-up
       would take over a million steps, and the plan's CPU sum was near the
       limit.
     - Medium
     - The power-up runs at a 2 ns step limit, the tone part follows with
       truncation-error control (``trtol=1``). Only rows at typical carry
       planted faults.
     - The function bench prints its step count (about 5,900 at every
       corner). The whole ``.ci/run`` from a clean clone took 4 min 35 s
       wall and 14 CPU-minutes; each bench's time is in the README.
   * - 7
     - The bias filter's capacitor sat on the diode side, so the real time
       constant (RB1 times the RF-gate capacitance) reached 514 ns at
       ss_cold and the 20 ns ramp settled in 2.9 us.
     - High (start-up)
     - RB1 is a 27 kohm rhigh against about 5.4 pF, 145 ns at nominal values.
       Settling is timed from the end of the ramp.
     - ``startup`` bench, ss_cold with a 20 ns ramp: stage 1 settles in
       1.86 us, stage 2 in 0.93 us and stage 3 in 0.90 us. The run at ff
       transistors, -20 C, resistors and capacitors wcs is not built yet.
   * - 8
     - The kit draws L mismatch per instance with a fixed sigma, so short
       single devices spread stage-3 gain by 5 to 10 % and PSR falls near
       20 dB. Extraction may merge parallel devices.
     - High (PSR)
     - M3 and MB3 at L = 0.26 um, four separate instances each.
     - ``psr`` bench on the schematic now (item 3). The extracted run and
       the 300-sample run are pending, since nothing is drawn yet.
   * - 9
     - S11 caps the M1 gate near 0.9 pF, so gm1 must come from current
       density, and the power row then binds.
     - Medium
     - M1 is 225 um from ten 22.5 um instances. Power is 20.85 mW at tt
       against 22 mW.
     - ``make stage1`` sweeps M1's width and current against S11, NF and
       power at tt and ss_hot. At 225 um and 4.6 mA it reads -6.25 dB S11
       single-ended at tt and 2.78 dB stage-1 NF.
   * - 10
     - The start-up row compared each current only with its own end value, so
       a reference that never starts passes with 0 us.
     - High (start-up)
     - Each settled current is compared with the started operating point of
       the same corner. A current that ends outside its 2 % band reports the
       whole 4 us window and ``started = 0``.
     - ``startup`` bench and the fault row ``startup_pullup_gate_settle``:
       the planted start-up slip reads 4 us and ``started = 0`` at six of the
       eight corner and ramp points of the ``signoff run`` fault step
       (2026-12-23). With the 50 us ramp at tt and ss_hot the faulted
       reference starts from leakage and is read as started.
   * - 11
     - Gain from the pkg voltage hides the input mismatch loss. A 33 ohm
       input that still meets S11 loses up to 6 dB that the gain row never
       sees.
     - High (gain, ripple)
     - The ``ac`` and ``function`` benches also take gain against half the
       source EMF and report the lower minimum and the larger ripple. At tt
       the EMF gain is 16.58 dB against 17.96 dB from the pkg voltage.
     - ``ac`` and ``function`` benches at every corner.
   * - 12
     - The model's input quantity is undefined, and its gain, noise and
       compression use three different references, so a chip bench could be
       6 dB off in noise or signal.
     - High (model)
     - The model's input will be the matched differential voltage, half the
       EMF, with all three parameters converted to it. Not built yet.
     - Pending: the model's testbench must check output noise and
       compression against known answers.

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
  more M1 current, and power is already 20.85 mW against 22 mW (0.48 mA more
  per half at 1.2 V uses the whole margin); a wider M1 breaks S11. NF is
  still met at every corner; the stretch NF is not (pending).
* The mirror error is +26 % on M1 and +23 % on M2 at tt (replica currents
  from the ``bias_ref`` bench against the inductor currents), against +9 % in
  the plan. The replica ratios and reference currents are set for it.
* The stage-1 gate-to-drain gain is 3.7 to 6.3 across the band with Rf near
  520 ohm. Rf above 400 ohm was needed for the match once M1's Miller
  capacitance was counted (see the design failures).
