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

The first open-loop run of the core (ideal branch currents, ZA - ZB swept
against I) with M3 as three series units, K6/K3 = 4 and K1 K5 / K2 K4 = 16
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
