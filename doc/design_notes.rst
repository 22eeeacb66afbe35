===================
lavref design notes
===================

Each note gives a failure met during design, its cause and its fix. Runs
are named by the bench and corner that showed them. Every figure comes from
the schematic unless a note says otherwise.

1. Core loop
============

1.1 Loop current far from the plan
----------------------------------

The first open-loop run of the core (the deck of ``make openloop`` on an
earlier netlist, ideal branch currents, ZA - ZB swept against I) with M3 as
three series units, K6/K3 = 4 and K1 K5 / K2 K4 = 16
crossed at 6.4 nA at 27 C, not the planned 15 nA. M3 and M6 sit in moderate
inversion, where VGS3 - VGS6 grows more slowly with I than the square law
says. Four series units and a subthreshold ratio of 49 (M1 and M5 seven
units each) put the crossing at 18.1 nA, and the sensitivity of I to an
offset in the loop fell from about 6% to 4% a millivolt.

1.2 Zero-current state after EN
-------------------------------

With no start-up the loop stays at zero current after EN rises. A short
ideal current pulse on GP (300 nA for 4 us) was too short to move GP past
the mirror's threshold, and the loop crept up over milliseconds, because
the OTA tail comes from the loop itself. Held for 8 us the same pulse
started the loop, which settled in about 150 us. lavref_startup replaces
the pulse with a level-sensing kick.

2. Benches
==========

2.1 Static EN tied low
----------------------

The first tc, line, psrr and stab decks drove the EN driver's input from
ground, so EN was low and every operating point was the power-down state.
The operating-point check stopped each run (ZA - ZB of 2.1 mV, 0.06 nA of
supply current), which is how it was found. The driver's input now sits at
its own supply.

2.2 Measures across transient runs
----------------------------------

The startup deck computed its errors from measures of earlier runs by bare
name, which ngspice looks up in the current plot only. The measures are now
named with their plot (tran1, tran2, tran3).

3. Start-up and power-down
==========================

3.1 Operating point that would not converge
-------------------------------------------

With the start-up block in place, the operating point of tc, line, psrr and
stab failed in Newton, gmin and source stepping. The eight series devices of
the kick limiter had their gates on KICK, so with KICK low every node inside
the stack was set by leakage alone. The limiter gates now sit on ENI and a
single switch XKS on KICK feeds the stack, which ties those nodes to VSS.
The other leakage-set nodes (the XPC copy and the DIODE node) still need
more gmin-stepping iterations than the default, so the dc and ac benches
set itl1 to 1000 and itl2 to 2000 (the line sweep at 70 C needed more than
500) and start from a nodeset of the enabled state.

3.2 Transient fallback of the operating point
---------------------------------------------

ngspice 45 silently falls back to a short transient when an operating point
fails, and neither ``.options`` nor ``optran 0 0 0 ...`` with a nonzero step
stops it. ``optran 0 1 1 0 10u 0`` (a step of 0) does, and the operating
point then fails with an error. Before that was found, the first zero run at
ss_cold still carried the old setting, fell back to a 10 ps transient and
was stopped by the balance check (ZA - ZB of 79 mV).

3.3 Power-down current of 30 nA
-------------------------------

pd at ff_hot read 29.9 nA once the loop started in the on phase. With EN low
both follower sinks turn off, so ZA and ZB kept their charge near 0.57 V,
and the OTA pair conducted from them into its clamped tail (14 nA a side
through the load diode). Clamps on ZA and ZB (XCLE, XCLF in lavref_bias)
bring it to 0.19 nA.

3.4 Planted fault not caught
----------------------------

The first stab_fallback fault only forced the fallback. The nodeset then
gave the fallback a state within a few microvolts of the operating point,
so stab measured the right margin and the fault was not caught. The fault
now also removes the starting guess, which leaves a state far from balance.
Its catch is an error from the bench's own check, which the spec check
counts as a crash, so the fault runs the stab bench as its command.

3.5 Measures lost after reset
-----------------------------

In ramp100u the device current saved before the first run was not saved in
the run after ``reset``, so the peak ratio divided by zero. Each run now sets
its own save list, which also cut the startup deck from 40 s to 8 s, because
the 10 ms ramp had been saving every node.

4. Output stage
===============

4.1 VREF low and the flat point off centre
------------------------------------------

With ideal kicks standing in for the start-up, the first cut gave 0.487 V at
tt and its temperature curves had their flat point near 20 C, so the box
figure came from one side of the bow (55 ppm/C at tt in tc). The vth0 - kt1
intercepts predicted 0.47 V, but the unequal mobility exponents of the core
strings, M11 and M9 add T ln T terms, so the intercepts alone do not place
VREF. Moving M9 to the L 2-4 bin raised VREF by only 5 mV, and a wider M10
lowered it. M11 moved to the L 1-2 bin (two strings of two, W 7.5 um, L 1.5
um) raised the flat VREF by about 25 mV, and three M9 devices with a sink
of four units put the flat point near 35 C. tc is now 29.9 ppm/C at tt.

4.2 Output-stage mismatch
-------------------------

The first cut's output devices alone gave about 3.6 mV of VREF sigma (ideal
leg currents, 50 seeds), against 2 mV in the budget. Most of it is the
ratio of the node B sink to the NW diode, which sets the current of M9. A
sink of four units lets M9 carry I instead of I/2, which halves the gain of
that ratio error, and the stage's own share fell to about 2.4 mV. The whole
macro reads sigma/mean 0.0092 (50 seeds) against 0.0167, so the rest of the
budget was left as it is. A larger NW diode would cut the share further but
changes the OTA tail current unless the mirror leg IO3 grows with it.

5. Open findings
================

5.1 Second operating point under mismatch
-----------------------------------------

An operating point at tt with the kit's mismatch on (seeds 1 to 16, EN tied
high, a nodeset near the enabled state) landed in a high state for seeds 5,
6, 10 and 14: GP near 0.15 V, IA and IB within 0.3 V of VDD, ZA and ZB near
1 V, VREF 1.00 to 1.07 V and 3.5 to 4.8 uA. A 1 ms transient started from
that point stays there, so it is a stable state of the circuit. In it
(seed 5) both input devices of the OTA have their gates near 1 V and sit in
deep triode, so OD, GP and the tail node all rest at 0.15 V. The load pfets
then carry 340 nA each into a tail biased from NW at 0.42 V, because the
mirror leg IO3 runs at 340 nA with GP that low, and the loop's sign is lost. The same search without mismatch converged on the normal state at
tt, ss_cold and ff_hot. The EN rise (300 seeds, ``make mc300``) and a 10 us
supply ramp for seeds 5, 6, 10 and 14 all reach the normal state. The cause
of the split between seeds is not yet known. The state is listed in
signoff/pending until the OTA's range or a bound on GP removes it, and the
dc and ac benches stop on it rather than judge it.
