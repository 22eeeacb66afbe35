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
     - kick_peak row (at most 3) from the kick bench at every corner, and the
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
     - kick_residue row (at most 0.1 nA) from the kick bench at every corner, and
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
     - enable at ss_cold (wake), and model_wake at every corner.

3. Results of the runs named above
==================================

The runs below were made on the schematic of the first cut. Each names the
command that made it.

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

4. Review of the first cut
==========================

The first cut of the whole macro was reviewed against the specification by
reading every netlist and bench and by simulating cases that the benches
did not hold: supply dips with EN high, transients started from the second
state under mismatch, EN pulses during the kick, the sf and fs corners,
supply ramps of 1 ms and 3 ms, a 5 pF load and 30 mismatch samples at
ss_cold and at ff_hot. The findings are listed below with the fix made and
the test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - At ss_cold with EN high, VDD dips from 1.62 V to 0.3 V for 50 us with
       1 us edges. 11.6 ms later VREF is still 0.243 V, because the loop
       restarts at 0.3 to 2 nA, which holds LIVE high against the leak that
       re-arms the kick, and the OTA tail, a copy of that current, cannot
       slew GP. A dip to 0.6 V at tt takes 1.2 ms to return to 1%.
     - The kick is armed by a comparator on ZA - ZB, two units against
       one, which balances at n UT ln 2 under the balanced loop, about a
       third of the final current at every corner. It acts whenever the
       loop runs under that level with EN high, whatever the absolute
       current. The first release stays with the NB sense.
     - dip bench at every corner in CI (dip_recover, at most 500 us), the
       crossings, and a dip of the EN domain with VDD and EN pulses during
       the kick once outside CI (design notes, section 3.6).
   * - R2
     - serious
     - With ZA and ZB near 1 V the OTA pair is in triode and the loop GP,
       IO3, NW, tail closes with a gain of exactly 1, so under mismatch a
       second state near VREF 1 V and 4 uA holds. From that state 6 of 16
       seeds stay high at tt.
     - The OTA tail is one NW unit, so the common-mode loop gain is 0.5
       (header of lavref_ota.spice).
     - escape bench, 30 samples at tt in CI (escape row), and
       ``make escape_corners`` (30 samples at ss_cold and at ff_hot).
   * - R3
     - moderate
     - No CI figure could see the second state, since every mc sample
       starts from power-down.
     - The escape bench starts from the high state, and the planted fault
       ota_tail_latch restores the second tail unit.
     - fault entry on the escape row in signoff/lavref.toml.
   * - R4
     - moderate
     - DIODE and the XPC chain in lavref_startup were held by leakage alone
       while the kick was off, so the dc and ac benches needed raised
       iteration limits and a starting guess.
     - XPU ties DIODE to VDD while the kick is off, the chain gates go to
       VSS and XPCS cuts the chain from SENSE. psrr now converges at the
       default limits on the schematic. tc, line, stab and zero still need
       them at 0 C, which was traced to the series stacks of the Schmitt
       trigger (design notes, section 3.7), and keep them in their own
       decks. With every block extracted psrr needs them again at
       ss_cold (design notes, section 3.8).
     - Open. The five dc and ac benches set the raised limits in their
       own decks.
   * - R5
     - note
     - The enabled current at ff_hot reached 200.6 nA in one of 30
       mismatch samples of the first cut. The specification bounds the
       current at typical only.
     - None needed.
     - The current at each corner is stated in the datasheet, section 4.

5. Results of the runs named in section 4
=========================================

The runs below were made with lavref_bias and lavref_out extracted and the
other blocks as schematics. Each names the command that made it.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Id
     - Run
     - Result
   * - R1
     - ``signoff run signoff/lavref.toml`` (dip), ``make crossings``
     - dip_recover 124.4 us at tt, 160.1 us at ss_cold and 113.8 us at
       ff_hot, against 500 us, and at most 312 us at the crossings (fs). The
       dip of the EN domain with VDD and the EN pulses during the kick were
       run once on the schematic (design notes, section 3.6).
   * - R2
     - ``signoff run signoff/lavref.toml`` (escape), ``make escape_corners``
     - Every one of 30 seeds left the high state, at most 0.00002% from the
       EN case at tt, 0.0005% at ss_cold and 0.0008% at ff_hot.
   * - R3
     - fault ota_tail_latch in ``signoff run signoff/lavref.toml``
     - With the second tail unit restored, the escape row fails. On the
       schematic 10 of 30 seeds stayed high, up to 109.7% from the EN case.
   * - R4
     - ``signoff run signoff/lavref.toml`` (psrr)
     - With the core extracted, psrr converged at the default limits at
       the three corners (42.7 dB worst, ss_cold). With every block
       extracted its operating point at ss_cold failed at the defaults, so
       all five dc and ac decks keep the raised limits.
   * - R5
     - ``make mc_corners``
     - At ff_hot the supply current over 50 seeds is 155 to 186 nA.

6. Review of the drawn macro
============================

The four support blocks and the whole macro were drawn, and every row was
simulated again with all six blocks extracted, the macro extracted flat
(lavref_macro) and the model fitted at each corner. The failures found on
the way are listed below, with the fix and the test or run that covers
each. The design notes give each one's cause in full.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - M1
     - serious
     - With lavref_startup extracted, the kick never re-armed after the
       dip to 0.6 V at ss_cold and VREF stayed near 0.31 V. The comparator's
       load gate CD followed only 63% of a VDD step, so the load sourced
       more than the pair sank and LIVE stayed high.
     - A capacitor from CD to VDD holds CD to supply steps (design notes,
       section 3.8).
     - dip at every corner in CI with every block extracted, and the dip
       crossings once.
   * - M2
     - moderate
     - The enable bench read the kick's leg and residue from device
       currents by name, which an extracted block no longer has.
     - The kick bench wires the blocks through a probed copy of the top
       cell with zero-volt sources on IA and on the start-up's GP port.
     - kick_peak and kick_residue rows at every corner.
   * - M3
     - moderate
     - The probe on IA read ia_peak_ratio 21.6 at tt from a 6 ns charge
       spike of the extracted mirror's wiring at the EN edge.
     - The peak is read from 1 us after the EN edge.
     - test case figures_edge_spike in ``tests/measure_test.tcl``.
   * - M4
     - moderate
     - Under the trapezoidal rule i(vdd) rings by about 1.3 uA from step to
       step, and a 100 us mean of the power-down current read 2.2 nA
       where the current is 0.08 nA.
     - pd, enable and kick run with Gear integration.
     - idd_off and idd_on rows, and the model bench's own transients.
   * - M5
     - moderate
     - The model bench stopped with no figure on a slow rise followed by a
       fast last approach, which both planted circuit faults produce, so a
       fault could not move a model figure.
     - The knee is fitted by least squares over the last approach, and
       the window of the last approach is found from error levels.
     - ``tests/model_test.tcl`` (a slow-rise record and a rippled approach),
       and fault io2_unit_missing, whose comment gives the model's moved
       figures.
   * - M6
     - moderate
     - A planted fault that patches a drawn block's schematic alone stops
       at LVS, which is a crash and not a catch.
     - The faults in drawn blocks patch the schematic and the layout
       script alike and rebuild the layout.
     - faults ota_tail_latch and io2_unit_missing, each with
       ``build = "make layout"``.
   * - M7
     - moderate
     - The first fix of M1, a MOS capacitor with source and drain on CD,
       put every dc and ac operating point into gmin stepping: tc at
       ss_cold took 196 s on the schematic against 14 s.
     - The capacitor is the kit's MIM capacitor, 10 x 5 um, top plate on
       CD.
     - tc at ss_cold runs in 17 s with every block extracted, and CI time.

7. Results with every block drawn
=================================

The runs below were made with every block extracted: the rows from the
whole run of commit bc8745a (``make test`` on a clean clone, all four
configurations ``SIGNOFF PASS``), and the make targets outside CI from
commit bc9f6f9, which has the same design.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Id
     - Run
     - Result
   * - DR1
     - vref_tt, vref and tc rows
     - VREF 0.506 V at tt and 0.479 to 0.535 V over the corners, tc 30.7,
       30.1 and 39.6 ppm/C at tt, ss_cold and ff_hot.
   * - DR2
     - pm row, ``make zero``
     - Phase margin 67.9, 68.5 and 67.3 deg. ZA/GP and ZB/GP within 0.8 deg
       of each other at 5 kHz at every corner.
   * - DR3
     - kick_peak row, ``make kick``
     - IA peaks at 1.25, 1.00 and 1.36 times its final value after EN rises,
       and at 1.49 to 2.08 times after a 100 us supply ramp.
   * - DR5
     - kick_residue row
     - 0.0007, 0.0005 and 0.0011 nA out of GP, now read as the current of the
       start-up's GP port, which holds the drain leakage of XSG.
   * - DR6
     - stab_fallback fault
     - stab stops with "operating point not balanced" at ss_cold (design
       notes, section 6.10).
   * - DR7
     - mismatch row, ``make mc300``
     - sigma/mean 0.0079 over 50 seeds and 0.0093 over 300 seeds.
   * - DR8
     - wake and model_wake rows
     - Wake-up 86.7, 198.1 and 80.2 us, and the model within 1.4%, 2.1% and
       0.5% of it.
   * - R1, M1
     - dip_recover row, ``make crossings``
     - 119.4, 75.3 and 103.3 us at tt, ss_cold and ff_hot, and at most
       211 us at the crossings (ss, 70 C, 1.62 V).

8. Review of the signed-off macro
=================================

The drawn macro, with every block extracted and the whole macro extracted
flat, was reviewed by reading the netlists, layout scripts, benches and
model and by simulating cases that the benches do not hold: dips to 0.45,
0.9 and 0.3 V for 5 us, dips under mismatch at ss_cold, EN falling inside a
dip, a slow droop, 5 pF at every corner, sf and fs, the schematic against
the extraction, and the model against transistor runs that it was not
fitted on. No row of the specification failed. The findings are listed
below. F3 and F4 are built with the controller and the model of the
trimmed grade, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - moderate
     - A re-armed kick stays on 147 to 178 us after VDD returns from a dip,
       because its release waits for LIVE, which the comparator tail slews
       at under 1 nA. VREF sits 0.2 to 2.6% low meanwhile, and the dip
       recovery at ss_cold (0.3 V, 50 us) is 65 to 80 us in 7 of 10 seeds
       and 221 to 225 us in 3 (extracted). After EN high 50 us, low 20 us
       and high again, the wake-up at tt is 182.5 us against 86.7 us from
       power-down, because CD and DIODE are not back at their off levels.
     - The re-armed kick releases on NB as the first one does, and every
       start-up node returns to its off level within a microsecond of EN
       falling (lavref_startup.spice, design notes section 3).
     - dip prints kick_us, a project row runs dip with 30 mismatch samples
       at ss_cold, and the rewake bench (EN high 50 us, low 20 us, high)
       has a project row at every corner of both grades.
   * - F2
     - moderate
     - The leaf schematics carry no wire loads. With lavref_bias extracted
       NB has 221.6 fF and VA 98.2 fF, and the ss_cold wake-up is 198.1 us
       against 115.7 us on the schematic.
     - Every block that is still a schematic carries estimated wire loads,
       taken from the extraction of the drawn macro where the nets are the
       same. lavref_trim_in, lavref_out_trim and the top of lavref_trim
       carry them.
     - the rows of lavref_trim, whose new blocks are schematics, and the
       comparison with their extraction once they are drawn.
   * - F3
     - moderate
     - The datasheet does not say how far VDD can fall before VREF is
       wrong. On a slow fall VREF leaves its 1% band at 1.408, 1.391 and
       1.374 V (ss_cold, tt, ff_hot), and a droop to 1.2 V holds it 14% low.
     - A dropout bench (VDD falling at 10 mV/ms with EN high) that prints
       the VDD at which VREF leaves 1%, and its figure in the datasheet.
     - Not built yet. It stands in signoff/pending (dropout) and comes with
       the datasheet of both grades.
   * - F4
     - moderate
     - The model's wake-up parameters are fitted on the EN record that
       gives the transistors' wake-up, so model_wake is a fit residual. On
       runs it was not fitted on it is off by 32 to 53% with 5 pF and by up
       to 119% at ss, 1.98 V.
     - Wake-up parameters that are physical (loop current, kick leg ratio
       and release level, IO2 over the load, the loop's crossover), each
       from a named transistor run, with predictions at 5 pF and at both
       supply ends.
     - Not built yet. It stands in signoff/pending (model_trim and
       lavref_trim:spec:model_wake) and comes with the controller.
   * - F5
     - note
     - sf and fs give the widest VREF (0.4715 and 0.5412 V, against 0.479
       to 0.535 V at the corners of lavref).
     - The trimmed grade runs sf and fs as corners.
     - every row of lavref_trim at sf and fs.
   * - F6
     - note
     - A dip to 0.6 V with 100 us edges leaves the loop starved and the
       comparator high, so the kick fires only after milliseconds.
     - Not mended, stated in the datasheet.
     - None, the dip bench has 1 us edges.

9. Review of the trimmed grade's plan
=====================================

Section 6 of the plan (the trimmed grade lavref_trim and its controller)
and the locked lavref_trim.limits.toml went to one reviewer who had no part
in them, with the specification, the built netlists and the kit's cards
and Liberty, without simulation. Every fix below is in the plan or in the
locked limits. G2 and G3 are built with the controller, and G4 with the
drawn trim cells, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - G1
     - serious
     - A threshold-flavour trim still costs 0.3 to 0.5 uV/K per mV. Eight
       steps down, code 0 tilts by 16 to 26 uV/K, and the box TC divides by
       a lower VREF, so sf at code 0 reaches 154 to 168 ppm/C.
     - Each trim segment is slope-neutral, the slope change from code 8 to
       code 0 or 15 is budgeted at 5 uV/K, and TC is judged at code 8 and at
       the trimmed code.
     - tc at code 8 and tc_trimmed (trim.tc_ppm) at every corner, the
       project row slope (trim.slope_delta_uvk at most 5 uV/K) at every
       corner, and ``make trim_tc_codes``.
   * - G2
     - serious
     - A flow script that prints one report's worst slack passes without
       the slow or fast Liberty or the derate ever loaded, and recovery and
       removal of RSTN are in no row.
     - The flow script times the routed block with its extracted
       parasitics once with the slow and once with the fast Liberty, each
       with a 5% derate, over every path group, recovery and removal
       included.
     - Not built yet. The ctrl_flow rows stand in signoff/pending
       (lavref_trim:spec:ctrl_*) until the controller is built.
   * - G3
     - serious
     - The controller runs only with the model and only at tt. A
       WAKE_CYCLES of 4 to 6 passes and raises READY 21 to 82 us early at
       ss_m40, and a TRIM bit order shared by the controller and the model
       but not by the macro passes everything.
     - A ctrl_macro deck runs the controller with lavref_trim on
       transistors at every corner.
     - Not built yet. ready_margin and trim_write stand in signoff/pending
       until the controller is built.
   * - G4
     - moderate
     - lavref_trim's configuration is of kind models, which runs no DRC or
       LVS, so a drawn lavref_out_trim with a spacing error would pass on
       its extraction.
     - Locked configurations of kind analog for the drawn trim cells and
       the assembled lavref_trim, filed with the step that draws them.
     - Not built yet. It stands in signoff/pending (layout_trim).
   * - G5
     - moderate
     - Nothing bounds the largest step. A bit-2 segment 4 mV heavy gives
       steps of 10.4 and 2.6 mV, and an fs part whose codes 3 and 4 give
       0.4948 and 0.5052 V cannot be trimmed within 1% while every row
       passes.
     - Row trim_step_max, the largest step at most 10 mV at every corner,
       with the steps read signed.
     - trim_step and trim_step_max at every corner, trim_error_mc over 30
       samples at tt, and ``make trim_mc_corners``.

10. Results of the runs named in sections 8 and 9
=================================================

The runs below come from the whole run of ``make test`` on a clean clone of
commit d4d7e61, with every shared block extracted and the two new blocks of
lavref_trim as schematics, unless a line names another run.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - Id
     - Run
     - Result
   * - F1
     - dip, dip_recover_mc and rewake rows of lavref
     - The kick after a dip lasts 3.4 to 4.4 us. The dip recovery is 184.5,
       263.2 and 207.1 us at tt, ss_cold and ff_hot and 217.3 to 257.6 us
       over 30 seeds at ss_cold, one mode instead of two. The rewake
       figure is 170.1, 226.5 and 126.0 us against 86.1, 183.9 and 76.4 us
       from power-down, and the rest of the difference lies in the OTA's
       load gate (design notes, section 3.15).
   * - F2
     - every row of lavref_trim
     - The new blocks and the top carry estimated wire loads. Their
       extraction waits for the drawn trim cells.
   * - F5
     - every row of lavref_trim at sf and fs
     - VREF at code 8 is 0.483 V (sf) and 0.539 V (fs), and both trim
       within 1% (0.28% at code 12 and 0.58% at code 0).
   * - G1
     - tc, tc_trimmed and slope rows of lavref_trim, ``make trim_tc_codes``
     - tc at code 8 at most 105.6 ppm/C, at the trimmed code at most
       107.2 ppm/C, at codes 0 and 15 at most 95.9 ppm/C, and the slope
       change from code 8 to codes 0 and 15 at most 4.32 uV/K (ss_m40).
   * - G5
     - trim_step and trim_step_max rows of lavref_trim
     - Every step lies between 3.51 and 7.65 mV at the five corners.
