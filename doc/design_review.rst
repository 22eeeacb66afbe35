==========================
lavref plan review results
==========================

1. Method
=========

The plan was reviewed before design work by reviewers who had no part in it
and who were given only the specification, the plan, the locked limits and
the kit's model cards. Each worked concrete cases through the plan by hand
and reported only faults that could be shown with a failing case. Every fix
below was put into the plan before the circuits were drawn up. No limit of
the specification was eased.

2. Findings
===========

The findings are listed below, most serious first, each with the test or run
that covers it in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR1
     - serious
     - An output stack of one device flavour sits at its threshold's 0 K
       intercept at zero slope, about 0.67 V for long nfet_01v8_lvt, which
       misses the vref_tt row. Held at 0.5 V instead, its slope is over
       1000 ppm/C.
     - M10 and M11 are nfet_01v8_lvt and M9 is nfet_01v8, whose intercepts
       give VTH10 + VTH11 - VTH9 near 0.47 V. The header of lavref_out.spice
       derives the intercept and the body residue at node B.
     - enable and tc in the same CI run at every corner (vref_tt, vref, tc).
       Results in section 3.
   * - DR2
     - serious
     - In the core loop both ZA and ZB rise with I. If node B is faster
       than node A, the difference of the two paths gives a right-half-plane
       zero near crossover and the margin falls under 45 deg.
     - K6/K3 = 4 is made of four M3-type strings at equal unit length, and
       every follower, sink and diode is a whole number of one unit, so the
       A and B paths have matched time constants. M3 and M6 are sized from
       the specific current of the lvt device.
     - stab at every corner in CI (pm), and the ``make zero`` run of ZA and
       ZB against GP with the loop opened. Results in section 3.
   * - DR3
     - serious
     - At ss, 0 C and 1.62 V a 200 nA kick pulls GP to VSS before NB
       rises, the mirror runs at 6 to 14 I, ZA leaves the range of a pfet
       input pair and recovery takes up to 0.6 ms.
     - The kick runs through a pfet diode ratioed to the mirror, so no leg
       exceeds 2 I, and the OTA has an nfet_01v8_lvt input pair with a
       weak-inversion tail from NW.
     - kick_peak row (at most 3) from enable at every corner, and the
       ``make kick`` run (enable and a 100 us ramp at ss_cold, tt_low and
       ss_hot_low).
   * - DR4
     - serious
     - The kick can overshoot, so VREF passes 99% of final early and comes
       back. A first-crossing measure would read a wake-up time far too
       short.
     - VREF's final value is the mean of the last 100 us of a run that lasts
       1.5 ms past EN, and no figure is given if VREF moved over 0.5 mV in
       the last 500 us. The wake-up time runs from EN crossing ven/2 to the
       last exit from the 1% band.
     - tests/wake_test.tcl, run by ``make test``: a first-order rise, an
       overshoot with a known last exit, a drifting end and a missing EN
       edge (the last two must fail), with inputs in tests/cases.
   * - DR5
     - moderate
     - A start-up residue of 1 nA out of GP at ff, 70 C needs 7.7 mV of OTA
       offset to carry and moves VREF by about 10 mV, nearly all of it as
       drift with temperature.
     - The kick gate is driven fully off after release, and the residue out
       of GP is budgeted at 0.1 nA, apart from the 2 nA from VDD.
     - kick_residue row (at most 0.1 nA) from enable at every corner, and
       tc at ff_hot.
   * - DR6
     - moderate
     - An .ac or .dc bench whose operating point fails falls back silently
       to the state at the end of a short transient, mid-kick, and is judged
       on it.
     - The .dc and .ac benches turn the fallback off (``optran 0 1 1 0 10u
       0``, whose step of 0 disables it), so a failed operating point is an
       error. They also check the operating point (ZA - ZB within 2 mV,
       supply current between 20 nA and 1 uA) and every sweep point, and
       stop with an error otherwise. Each prints its operating point's VREF
       and supply current.
     - benches/opcheck.inc in tc, line, psrr, stab and zero, with
       benches/sweepcheck.inc on every sweep point, and the stab_fallback
       fault, a copy with the fallback forced, which must stop stab at
       ss_cold.
   * - DR7
     - moderate
     - With the kit's pair constants, an OTA offset in the loop and an IA:IB
       ratio error, the mismatch sum reaches 7.6 mV against 8.3 mV, so about
       one run in six reads over.
     - Budget redone with pair constants, an OTA offset of 1 mV or less
       (75 um2 a side), a mirror unit of 90 um2 and a subthreshold term of
       UT ln 49, about 100 mV.
     - mismatch row (50 fixed seeds at tt), and ``make mc300`` once outside
       CI.
   * - DR8
     - moderate
     - M11 only sinks, so VREF rises on IO2 alone. At 10 nA into 2.2 pF the
       output phase takes about 160 us, and a first-order output model
       would miss the model_wake row.
     - IO2 is I (about 18 nA), and the output phase is budgeted as a slew
       C VREF / IO2 followed by an exponential.
     - enable at ss_cold (wake). The model is not built yet, so model_wake
       stays in signoff/pending.

3. Results of the runs named above
==================================

The runs below were made on the schematic.

The runs below were made on the schematic. Each names the command that made
it.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Id
     - Run
     - Result
   * - DR1
     - ``signoff run signoff/lavref.toml`` (enable and tc)
     - vref_tt 0.507 V at tt, VREF 0.480 to 0.536 V over the corners, tc
       29.9 ppm/C at tt, 30.9 at ss_cold and 38.8 at ff_hot. Both rows met.
   * - DR2
     - ``signoff run signoff/lavref.toml`` (stab), ``make zero``
     - Phase margin 63.3 deg at tt, 64.4 at ss_cold and 62.0 at ff_hot, with
       the crossing between 4.4 and 6.0 kHz. With the loop opened at GP, the
       phase of ZA/GP and of ZB/GP differ by under 0.5 deg at 5 kHz at every
       corner, and (ZA - ZB)/GP lags its dc phase by 10 deg at 5 kHz and
       37 to 43 deg at 20 kHz, so no right-half-plane zero sits below the
       crossing.
   * - DR3
     - kick_peak row, ``make kick``
     - IA peaks at 1.00 to 1.38 times its final value after EN rises. After
       a 100 us supply ramp at ss_cold, tt at 1.62 V and ss at 70 C and
       1.62 V, VREF settles within 0.0002% of the EN case and IA peaks at
       1.47 to 1.61 times its final value.
   * - DR4
     - ``tclsh tests/wake_test.tcl``
     - 17 cases pass, the drifting end and the missing EN edge among them
       fail as they must.
   * - DR5
     - kick_residue row, tc at ff_hot
     - Under 1e-13 nA out of GP after release at every corner. tc at ff_hot
       is 38.8 ppm/C.
   * - DR6
     - stab_fallback fault
     - With the starting guess removed and the transient fallback forced
       back on, stab stops with "operating point not balanced" at ss_cold.
   * - DR7
     - mismatch row, ``make mc300``
     - sigma/mean 0.0092 over 50 seeds and 0.0090 over 300 seeds, against
       0.0167.
   * - DR8
     - wake row at ss_cold
     - 171.7 us at ss_cold, against 500 us. The model row is open.
