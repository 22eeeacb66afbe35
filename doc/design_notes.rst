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

3.6 Kick not re-armed after a supply dip
----------------------------------------

With EN high, a dip of VDD to 0.3 V or 0.6 V for 50 us left the loop at 0.3
to 2 nA. The old re-arm path charged LIVE from a copy of GP against the leak
of XNQ, so any mirror current above that leak held LIVE high and the kick
never started, while the OTA, whose tail is a copy of the same current,
could move GP only slowly. The first cut missed the dip
bench as follows (dip, first cut, schematic).

========  ==========================  ==========================
Corner    Dip to 0.3 V                Dip to 0.6 V
========  ==========================  ==========================
tt        502 us                      outside the band at 1.8 ms
ss_cold   outside the band at 1.8 ms  outside the band at 1.8 ms
ff_hot    64 us                       67 us
========  ==========================  ==========================

The kick is now armed by a comparator on the core's own ZA - ZB, which
crosses a fixed fraction of the final current at every corner whatever the
absolute current (lavref_startup.spice). The attempts were these.

1. LIVE charged from a copy of the OTA load (gate on OD) against a tenth of
   the tail. The dip bench passed (143, 195 and 116 us at tt, ss_cold and
   ff_hot), but OD, with two load units on it, slews so slowly after EN that
   LIVE held the first kick until I6 reached 0.51 I at tt and 0.83 I at
   ff_hot (EN rise, scratch transient with the block's supply split out),
   over the half of the final current that the release must stay under.
2. A pair on ZA and ZB, two units against one, with a load mirror of
   W 0.42, L 20. ZA and ZB follow the kick at once, but the mirror gates
   (140 fF) slowed LIVE, the first release came too early and LIVE, still
   low, started a second kick, which ended at 0.97 I (tt).
3. The same mirror at W 1, L 4. The release fell to 0.32 I (tt) and 0.24 I
   (ss_cold) but stayed at 0.72 I at ff_hot, where LIVE still took 30 us to
   rise.
4. XLP holds LIVE high while ENI is low, so the first release is left to XMD
   and XPC and the comparator only re-arms. The release is at 0.19 I (tt),
   0.24 I (ss_cold) and 0.22 I (ff_hot), with one kick at each corner, and
   the block draws 0.69 nA from VDD at tt and 1.01 nA at ff_hot after
   release. This is the design kept.

The dip bench now gives 125.6 us (tt), 161.5 us (ss_cold) and 106.4 us
(ff_hot). Two cases were run once outside CI (scratch decks, schematic).
With the ven domain dipping together with VDD, recovery took 125.3 and
112.9 us (tt, dips to 0.3 and 0.6 V), 162.8 and 144.0 us (ss_cold) and 106.4
and 91.6 us (ff_hot), because the comparator reads the loop and not EN.
With three 2 us low pulses on EN during the kick (starting at 40, 60 or
90 us), VREF settled within 10 uV of the EN-rise value at every corner and
reached 1% 75 to 121 us after the last EN rise.

3.7 Nodes held by leakage in the start-up
-----------------------------------------

While the kick was off, DIODE and the inner nodes of the XPC chain had no
path but leakage, and the dc and ac benches needed itl1 = 1000, itl2 = 2000
and a starting guess. XPU now ties DIODE to VDD while KICK is low, the chain
gates go to VSS through XCGN and XPCS cuts the chain from SENSE, so every
chain node sits at VDD. The attempts were these.

1. The fix above, with the limits taken out of nodeset.inc. psrr converged
   at the three corners, tc and stab at tt and ff_hot, line at ff_hot. The
   0 C runs (tc at ss_cold, line at 0 C at tt and ss_cold, stab and zero at
   ss_cold) still failed in the operating point or between sweep points.
2. A pull-up on SN, the node between the Schmitt trigger's series nfets,
   and a starting guess for the new nodes. No 0 C run changed.
3. Copies of the start-up with parts removed (tc at ss_cold, itl2 = 50).
   Without the Schmitt trigger, or with a plain single-device inverter in
   its place, the sweep converged. With the two series stacks of the
   trigger, even without their feedback devices, it did not. The
   macro's own tc sweep at ss_cold needs itl2 of 200 (the first cut failed
   even at 200).

The Schmitt trigger is needed (header of lavref_startup.spice), so tc, line, stab and zero keep itl1 = 1000 and
itl2 = 2000 in their own decks, and psrr ran at the defaults until every
block was drawn (section 3.8). The
starting guess in nodeset.inc stays for every dc and ac bench. With the
limits in stab itself, the planted fault stab_fallback no longer stopped the
run (the 10 ps fallback converged on the balanced point, pm 69.3 deg at
ss_cold), so the fault now removes the limits together with the starting
guess, as its first version did while both sat in nodeset.inc, and the
check stops the run again.

3.8 Kick not re-armed with the start-up extracted
-------------------------------------------------

With lavref_startup simulated from its extraction, the dip to 0.6 V at
ss_cold never re-armed the kick, and VREF stayed near 0.31 V to the end of
the record. The schematic of the block, with the other blocks extracted,
recovered in 169.4 us (149.4 us from the dip to 0.6 V). The cause is the
load gate CD of the loop comparator. After a dip it carries picoamperes, and
about a third of its capacitance (wiring to VSS, CT and ZA, the drain
junctions of XCA) does not follow VDD. On the fall CD stayed 0.2 V up, the
pair had no headroom left, and LIVE was still at 0.23 V at the bottom of the
dip. On the return CD lagged by 0.37 V, so XCL2 sourced 2.6 nA into LIVE
while XCB sank 0.35 nA. LIVE climbed to 0.9 V within 8 us and cut XPDF off
before SENSE had passed 0.17 V. The loop then decayed (comparator tail from
0.14 nA to 0.007 nA within 250 us), and CD lagged its falling operating
point, with XCL1 carrying three times the pair current, so XCL2 kept pace
with XCB and LIVE never fell. The schematic gets through only because LIVE
is already low when VDD returns, which also explains why the extraction
re-armed with its LIVE wiring scaled to 0.7x and not at 0.85x.

The probe below is the dip to 0.6 V at ss_cold with the inner nodes and
start-up currents saved (scratch copy of the dip deck, extracted).

==================================  ================  ================
Quantity                            Drawn first       With XCC
==================================  ================  ================
CD move on the fall and return      63%, 64%          76%, 77%
LIVE at the bottom of the dip       0.230 V           0.050 V
XCL2 just after the return          2.58 nA           0.24 nA
XCB just after the return           0.35 nA           0.77 nA
SENSE peak after the return         0.17 V            1.62 V
==================================  ================  ================

The attempts were these (scratch copies of the extracted dip deck at
ss_cold, with LIVE and CD doubled by a copy of every extracted capacitor on
either net where noted).

1. An ideal capacitor from CD to VDD. 20 fF re-armed the dip as drawn. With
   the doubled wiring the first cut stayed low (LIVE 0.51 V at the bottom of
   the dip), and 50, 100 and 200 fF re-armed it.
2. The two pfet dummies of the load row with their gates on CD. At VSG of
   the load (0.64 to 0.77 V) their channel is depleted, not inverted, and
   they added only about 18 fF. The dip re-armed as drawn but not with the
   doubled wiring (LIVE 0.37 V at the bottom and 0.77 V after the return,
   VREF 0.30 V at 1.8 ms).
3. XCC, an nfet_01v8_lvt unit of W 3, L 5 with its gate on VDD and its
   channel on CD, inverted at every corner (95 to 120 fF, 60 to 90 fF at
   the 0.5 to 0.6 V left in a dip). It is drawn as the right dummy of the
   pair row, so the pair keeps a unit of the same drawing on each side, and
   its gate climbs to the VDD rail on a metal3 trunk of its own. The cell
   keeps its outline of 67.0 x 34.7 um and its ports. This is the design
   kept.

With XCC the dip row gives the figures below (dip, extracted, worse of the
two dips first, then the dip to 0.6 V alone).

================  =====================  =====================  =====================
Corner            Drawn first            With XCC               XCC, wiring doubled
================  =====================  =====================  =====================
tt                129.4 us               133.4 us (111.8 us)    128.2 us (106.3 us)
ss_cold           outside the band       171.0 us (70.5 us)     146.8 us (146.8 us)
ff_hot            107.1 us               110.0 us (88.8 us)     110.1 us (88.9 us)
================  =====================  =====================  =====================

The dip to 0.3 V sets the row, because the loop starts from zero current as
after an EN rise, except at ss_cold with the doubled wiring. There the kick
still starts with the return, but it is released 28 us earlier (794 against
822 us) and VREF settles from a 20 mV overshoot. The crossings
(runs/lavref_runs.toml, every block extracted) gave 156.3 us (ss_hot_low),
122.3 us (fs_tt), 137.0 us (sf_tt) and 172.7 us (ss_cold_low_rc), with the
dip to 0.6 V at 60.3 to 135.3 us.

The other rows barely moved, as the table below shows (extracted, before and
after XCC).

================  =======================  =======================  =======================
Figure            tt                       ss_cold                  ff_hot
================  =======================  =======================  =======================
wake_us           86.86, 86.75             197.68, 197.63           80.30, 80.20
ia_peak_ratio     1.248, 1.243             1.000, 1.000             1.365, 1.364
ikick_na          0.00074, 0.00074         0.00052, 0.00052         0.00105, 0.00105
idd_off (pd)                                                        0.227, 0.233 nA
================  =======================  =======================  =======================

One kick follows each EN rise at every corner, released within 0.3 us of
its time before. The escape row at tt gave at most 0.0003% over 30 samples
with XCC. lavref_startup is clean in DRC and matches in LVS.

The MOS capacitor had a dc cost. With its source and drain on one node,
every .dc and .ac operating point of the macro fell into gmin stepping: tc
at ss_cold took 196 s on the schematic against 14 s without XCC (58 gmin
notes in its log) and 230 s extracted, and line, stab, psrr and the model
bench slowed down in the same way. XCC is now the kit's MIM capacitor
(sky130_fd_pr__cap_mim_m3_1, W 10 um, L 5 um), with its top plate on CD and
its bottom plate, which carries the larger parasitic to the substrate, on
VDD. It gives 106 fF (90 fF with the low and 122 fF with the high capacitor
models) at any voltage, where the MOS capacitor gave 60 to 90 fF in a dip,
so it keeps about twice the 50 fF that attempt 1 needed with the doubled
wiring. It lies over the right unit of the kick copy chain, clear of every
metal3 trunk, with CD on a metal4 riser from the top of the CD trunk and a
metal3 strap from the bottom plate to the VDD rail. The plate is 10 x 5 um
rather than square because the MIM rules keep its metal3 1.2 um from the
channel trunks below, and the cell keeps metal4 2 um inside its top and
bottom edges for the macro's port runs. The right dummy of the pair row is
a dummy again. The outline (67.0 x 34.7 um) and the ports are unchanged, and
lavref_startup and the macro are clean in DRC and match in LVS.

The rows below were run with every block extracted and the MIM capacitor in
place (signoff sim, one core a run).

=======================  ====================  ====================  ====================
Figure                   tt                    ss_cold               ff_hot
=======================  ====================  ====================  ====================
dip (0.6 V dip alone)    119.4 us (100.0 us)   75.3 us (71.6 us)     103.3 us (87.6 us)
wake_us                  86.68                 198.08                80.21
idd_na (enable)          134.96                110.06                168.39
tc                                             30.11 ppm/C
line (worse, at 70 C)                          1.79 mV
pm (stab)                                      68.5 deg
ia_peak_ratio (kick)                                                 1.361
ikick_na (kick)                                                      0.00105
=======================  ====================  ====================  ====================

tc at ss_cold ran in 17.0 s, and its log holds 32 gmin notes (one dynamic
stepping at each of the 16 operating points, each completed), as it did
extracted before XCC was added. In a scratch copy of the extracted dip deck
at ss_cold with every capacitor on LIVE and CD doubled, the dip to 0.6 V
re-armed: LIVE fell to 0.014 V at the bottom of the dip, SENSE reached
1.62 V after the return and VREF recovered in 72.2 us. The dip to 0.3 V in
that copy took 242.5 us, because VREF returned to 0.531 V within 90 us and
then sagged to 0.528 V at the release of the kick before the loop closed the
last 1%.

psrr at ss_cold gave no value. Its operating point failed after dynamic gmin
stepping, true gmin stepping and source stepping, also with the MIM
capacitor taken out of the extracted netlist, whereas the netlist before XCC
converged. The extracted startup differs from that one in dc only by the
order of its elements, so the operating point of the psrr deck is near the
edge of convergence. With the iteration limits that stab.sp sets
(itl1=1000, itl2=2000) a scratch copy converged after one dynamic gmin
stepping and gave 44.46 dB, the value before XCC. psrr.sp now sets those
limits too, so with every block drawn all five dc and ac decks need them
(section 3.7), and psrr gives 44.46 dB at ss_cold in its own run.

3.9 Kick held by the comparator after a dip
-------------------------------------------

After a dip the re-armed kick stayed on until LIVE rose, 160.0 us after VDD
was back at ss_cold and 84.9 and 55.6 us at tt and ff_hot (kick_us of the
dip bench, first drawing, every block extracted). The MIM capacitor XCC lifts
the load gate CD with the returning supply to about 0.3 V over its level
(1.147 V against 0.843 V at ss_cold, scratch copy of the dip deck,
extracted), so XCL2 is off and LIVE rises only as fast as the pair current
pulls CD down. XPDF held SENSE at VDD for all that time while GP was held
at the diode, and VREF sat 0.8% under its value at ss_cold, so whether the
recovery ended under the kick or after it depended on mismatch. The fix is
the one-shot of section 3.16, in which CD sits on DIODE during every kick.

3.10 Arming from NB after a dip
-------------------------------

A first repair armed the kick only while NB was under the release level,
with the limiter powered while LIVE was low and the chain copy against XMD
deciding both the start and the end. NB keeps most of its charge through a
dip: at ss_cold it was at 0.475 V when VDD returned, 0.22 I by the dc
characteristic of M6. With the chain copy, whose static crossing with XMD
lies near I/60, the kick came 500 us after the return. With a stronger copy,
one device of W 0.42, L 20 with its crossing near 0.2 I, it came 17 to 24 us
after the return at ss_cold, but after the dip to 0.6 V at ff_hot the
comparator read the loop as running while it carried 2 to 9% of I, LIVE
rose, and the kick came at 1387 us, a recovery of 730 us (start-up schematic
with the first drawing's wiring, other blocks extracted). That copy also
released the first kick at 0.30 to 0.35 I, and with it as the only release
reference the wake-up at ss_cold took 310 us. The twelve-unit chain was kept
for the release, and the start now follows LIVE and the mirror (sections
3.12 and 3.14).

3.11 Chain charge pushed into SENSE
-----------------------------------

With the chain powered as an arming reference, its gate moved from VSS to
DIODE whenever the reference came on. The inversion charge of the chain,
about 1 pC, went into SENSE, which rose to 2.3 V, so every arming would
have started a kick whatever NB read. With the chain gate held at VDD
instead, the chain nodes floated and were coupled to 2.2 V at the end of
each kick. The chain gate stays switched by KICK as in the first drawing.

3.12 Re-armed kick cut short while GP slews
-------------------------------------------

When a kick starts after a dip, XSG ties DIODE to GP, which is still 0.4 to
0.7 V under VDD. DIODE follows GP until the limiter has pulled it down,
about 7 us at ss_cold, so every copy of the diode current collapses, and
XMD, on the charge that NB still holds, ended the kick within a microsecond.
The kick then stopped and started again four to five times in 25 us after
each dip (scratch copies of the dip deck). XPDB now holds SENSE while a copy
of the mirror current (XGC on GP) is under a fifteenth of the current that
NW last carried (XNC), which is true only while the mirror is off. With
XNC at a fifth of the NW unit the hold ended later, but the copy drew 1.5
to 2.2 nA once the loop ran, and with two fifths a second kick followed the
first within 2 us after some dips.

3.13 Chain end pulled to VDD latched the trigger
------------------------------------------------

A pfet from C15 to VDD while KICK was low refilled the chain in a
microsecond after each release. With the start-up extracted, SENSE stopped
at 0.665 V after the first release at tt: KICKB sat near half the supply,
XPCS conducted from the now stiff C15 and held SENSE against XMD, and the
Schmitt trigger drew 1.6 uA (idd_na 1722 in enable, tt, start-up
extracted). The pfet was removed. The chain refills in about 10 us through
its own devices, and C15 is at VDD through XPCS as soon as ENI falls.

3.14 Arming blocked in a slow supply ramp
-----------------------------------------

With XPDB in series with XPDF, so that the mirror copy could block the arm,
the 10 ms supply ramp at ss_cold ended 44% low (err10m_pct 44.06, startup,
every block extracted). The first kick came at VDD 0.81 V, too early for the
loop, and the loop then crept up with the mirror at 1 to 2% of I. In any
steady state NW follows the mirror, so the copy blocked the arm although
LIVE was low. XCDK now ties CD to DIODE while KICK is high, so LIVE is high
during every kick and reads the loop again within microseconds after it, and
XPDF arms on LIVE alone. XPDB holds SENSE on its own path and only while
the mirror is off. XGC is then on all the time, so XNC is 1/18 of an NW
unit and costs 0.3 to 0.7 nA. XCL1 takes part of Ik while CD is on DIODE,
and with eight limiter units the tt wake-up peaked at 0.5112 V against the
band's 0.5114 V, so wake_us read 66.0 us and the model 78.6 us (model_wake
19.1%, model, tt, every block extracted). Seven limiter units and two diode
units bring the legs back to 1.0 to 1.5 I and the model within 0.9%.

3.15 Slow wake-up after a short EN low
--------------------------------------

With EN high for 50 us, low for 20 us and high again, VREF settles from the
second rise in 170.1, 226.5 and 126.1 us at tt, ss_cold and ff_hot against
86.1, 183.9 and 76.4 us from power-down (rewake and enable, every block
extracted). The start-up is back at its power-down state within a
microsecond (section 3.16), and its kick ends 44.4 us after the first rise
and 44.8 us after the second at tt. The rest comes from the OTA. Its load
gate OD is not cleared while EN is low: it stayed at 0.83 to 0.89 V through
the 20 us low against 1.164 V after a long power-down, and after the release
the loop closed its last 2% slowly (scratch copy of rewake, tt, first
drawing, every block extracted). With OD pulled to VDD by an ideal switch
while EN was low, the loop took yet another path, so OD needs a defined
power-down level of its own in lavref_ota. The rewake row is met at every
corner.

3.16 One-shot kick and power-down levels
----------------------------------------

The start-up now kicks whenever LIVE is low, as before, but every kick
ends on NB. While KICK is high, XCDK puts the load gate CD on DIODE, XCL2
drives LIVE high and XPDF lets go, so the release is left to XMD against
the chain copy, as for the first kick. Right after a dip XPDB holds SENSE
until the mirror runs (BLK). After the release CD starts from below its
level and settles through XCL1 in microseconds, so LIVE reads the loop
again and a kick starts only if the comparator finds the loop under its
threshold. When ENI falls, a local ENB and a NOR driver on KICK take KICK
low, and DIODE, the limiter nodes, the chain and its gate, CD, LIVE, BLK,
the tail node and the Schmitt node SP go to their power-down levels. The
limiter has seven units, the kick diode two units with XCL1, the chain twelve
units and the comparator tail one device of W 1.5, L 10. The header of
lavref_startup.spice derives each size. The cell keeps its outline of
67.0 x 34.7 um and its port positions, with the chain in four rows and the
mirror copy and the ENI-gated pfets in the top row, and it is clean in both
DRC decks with 66 devices and 8 ports matched and 398.5 fF of wiring
(signoff run on lavref_support.toml, drc, lvs and pex). The macro is clean
in both decks and matches with 193 devices and 4 ports (lavref_macro.toml,
drc, lvs and lef).

The figures before and after the repair are listed below, each cell giving
the first drawing and then the repair. Every block was extracted, each
bench ran at one corner in its own run folder (signoff sim on lavref.toml),
and the first drawing ran from the tree of commit 8a2e6bb with the benches
of this change.

======================  ======================  ======================  ======================
Figure                  tt                      ss_cold                 ff_hot
======================  ======================  ======================  ======================
enable wake_us          86.68, 86.05            198.08, 183.93          80.21, 76.44
dip recover_us          119.37, 184.48          75.25, 263.19           103.32, 207.10
dip kick_us             84.88, 3.50             159.97, 4.40            55.59, 3.41
rewake wake_us          176.44, 170.10          226.57, 226.47          136.32, 126.05
kick ia_peak_ratio      1.245, 1.327            1.000, 1.011            1.361, 1.466
kick ikick_na           0.00074, 0.00074        0.00052, 0.00052        0.00105, 0.00105
pd idd_na                                                               0.227, 0.225
tc ppm                                          30.11, 30.62
======================  ======================  ======================  ======================

The dip now recovers in a time set by the loop alone, 217.3 to 257.6 us
over 30 mismatch seeds at ss_cold, where the first drawing gave 65.0 to
80.0 us in 7 of 10 seeds and 221.6 to 225.3 us in 3. The kick after the
return lasts 4.4 to 5.6 us. The first ten seeds are listed below (dip,
ss_cold, --samples 10 and 30, extracted).

======  ================================  ================================
Seed    First drawing (recover, kick)     Repair (recover, kick)
======  ================================  ================================
1       225.32, 154.05 us                 219.74, 5.20 us
2       65.73, 173.08 us                  245.64, 4.69 us
3       79.58, 166.61 us                  255.28, 4.97 us
4       77.91, 159.69 us                  234.95, 5.01 us
5       66.66, 148.23 us                  249.13, 4.84 us
6       77.39, 153.94 us                  217.63, 5.37 us
7       221.62, 160.58 us                 254.31, 4.37 us
8       67.11, 152.16 us                  229.15, 4.79 us
9       64.98, 145.44 us                  249.54, 4.49 us
10      221.56, 177.77 us                 237.72, 4.91 us
======  ================================  ================================

The levels below were read 1 us after ENI falls in a scratch copy of the
rewake deck at tt (extracted), 5.6 us after the release of the first kick,
and compared with the levels 590 us after EN falls in the pd deck. After the
repair every node is within 60 mV of its power-down level, except KU inside
the NOR, which an off pfet leaves near a pfet threshold (0.715 V against
0.627 V).

==================  ============================  ============================
Node                First drawing (1 us, off)     Repair (1 us, off)
==================  ============================  ============================
DIODE               1.038, 1.291 V                1.800, 1.800 V
CG                  1.032, 1.271 V                0.000, 0.000 V
L0                  1.922, 1.286 V                0.000, 0.000 V
L1 to L6            -0.42 to -0.37, -0.16 V       0.000, 0.000 V
chain nodes         2.07 to 2.24, 1.86 to 1.90 V  1.74 to 1.79, 1.800 V
CD                  1.230, 1.234 V                1.800, 1.800 V
CT                  -0.089, 0.000 V               0.000, 0.000 V
T1                  -0.176, -0.013 V              (no such node)
SP                  0.858, 0.721 V                0.003, 0.000 V
LIVE                1.800, 1.800 V                0.000, 0.000 V
SENSE               1.801, 1.800 V                1.796, 1.800 V
KICK                1.806, 1.800 V                0.000, 0.000 V
==================  ============================  ============================

Every row of lavref was run once with this start-up extracted (signoff sim,
one bench at one corner a run): vref, idd_on, wake, idd_off, tc, line,
psrr, pm, startup (err10m_pct 0 at every corner), kick_peak, kick_residue,
dip_recover, rewake and model_wake (0.85, 3.90 and 0.47%) at tt, ss_cold and
ff_hot, mismatch over 50 seeds at tt (sigma/mean 0.0079), escape over 30
seeds at tt (at most 0.0005%) and dip_recover_mc over 30 seeds at ss_cold,
and all were met. The log of tc at ss_cold holds 44 gmin notes against 32
with the first drawing, each stepping completed.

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

5. Findings under mismatch
==========================

5.1 Second operating point under mismatch (closed)
--------------------------------------------------

An operating point at tt with the kit's mismatch on (seeds 1 to 16, EN tied
high, a nodeset near the enabled state) landed in a high state for seeds 5,
6, 10 and 14: GP near 0.15 V, IA and IB within 0.3 V of VDD, ZA and ZB near
1 V, VREF 1.00 to 1.07 V and 3.5 to 4.8 uA. In it (seed 5) both input
devices of the OTA have their gates near 1 V and sit in deep triode, so OD,
GP and the tail node all rest at 0.15 V. The load pfets then carry 340 nA
each into a tail biased from NW at 0.42 V, because the mirror leg IO3 runs
at 340 nA with GP that low.

The cause is the common-mode loop GP, IO3, NW, tail. With two tail units on
one NW unit and two load units against one IO3 unit its gain was exactly 1,
so mismatch decided whether the state held. The tail is now one NW unit,
which puts the gain at 0.5 (lavref_ota.spice). The escape bench starts a
transient from the high state beside an EN rise of the same sample. Over 30
samples at tt, every sample printed an err_pct of 0 at its printed
precision (escape, schematic), and the planted fault ota_tail_latch, which restores the second
tail unit, misses it in 10 of 30 samples by up to 109.7%. The table below
compares the first cut with this one, which also carries the start-up of
note 3.6 (enable, psrr, stab and mc, schematic).

========================  ===============  ===============
Figure                    First cut        This cut     
========================  ===============  ===============
idd_on at tt              144.6 nA         135.0 nA
wake (worst, ss_cold)     171.7 us         116.4 us
pm (worst)                62.0 deg         68.2 deg
psrr at ss_cold           45.3 dB          42.4 dB
mismatch (50 seeds)       0.0092           0.0094
========================  ===============  ===============

6. Layout
=========

6.1 Via2 pads under the enclosure rules
---------------------------------------

The first ``lavref::via via2`` painted metal2 of 0.36 x 0.28 um and metal3 of
0.38 x 0.32 um around the 0.28 um contact, which left metal2 0.04 um and
metal3 0.02 um past the contact's edge. Magic reported via2.4a and met3.4 and
the KLayout deck via2.5 and m3.4 on the first lavref_bias (62 via2.5 and 19
m3.4 errors in KLayout). The pads are now metal2 0.40 x 0.30 um and metal3
0.40 x 0.40 um, and both cells are clean in both decks.

6.2 Second cell drawn into the first
------------------------------------

``layout/lavref_core.tcl`` did not load each cell before drawing it, and
``lavref::device`` returned to the selected cell after drawing a device
cell. ``lavref::finish`` leaves the finished cell selected, so in a run of
both cells the drawing of lavref_out went into lavref_bias, and a stale .mag
in the build folder would have been read in under a new drawing. The driver
now deletes the cell's build folder, loads the cell and clears the
selection, and ``lavref::device`` returns to the cell named by
``lavref::top``.

6.3 Wake-up at ss_cold with the core extracted
----------------------------------------------

With lavref_bias and lavref_out extracted, the wake-up at ss_cold rose from
116.4 us to 191.6 us (enable, schematic and core extracted), while tt and
ff_hot became faster (103.9 to 86.8 us and 89.0 to 79.7 us). Extracted, NB
carries 222 fF, most of it in the gate contacts of the 32 long units on it,
against the 15 fF of the first estimate. Loading NB alone on the schematic
(a copy of the tree) gave 116, 139, 171 and 207 us for 0, 60, 110 and 220 fF,
and the extracted loads of the other nets alone gave 107 to 145 us. NB sets
the release of the kick through XMD, and at ss_cold the loop then closes the
last 2% of VREF with its closed-loop time constant of about 70 us (crossover
2.3 kHz). The figure is 308 us inside the wake row, so the layout was kept.

6.4 core_vref refused with every leaf cell listed
-------------------------------------------------

With the six leaf cells listed in signoff/lavref_core.toml and layouts on
two of them, signoff failed core_vref ("lavref_en, lavref_mirror, lavref_ota,
lavref_startup has no layout yet; met on the schematic"), because a row of
an analog configuration is judged on the layouts of every listed cell. The
configuration now lists the two drawn cells, as the locked limits file
describes it, and takes the other four blocks as schematics through the
includes of ip/lavref.spice. The row then passes at the three corners on the
extracted core.

6.5 Device currents lost in drawn blocks
----------------------------------------

The enable bench read mirror leg IA and the start-up's current out of GP from
the currents of XPA3 and XSG by name. An extracted block has its devices
renumbered, so with lavref_mirror and lavref_startup drawn those names no
longer exist. The two figures moved to the kick bench, which wires the
blocks through a copy of the top cell (``benches/probed.inc``) with
zero-volt sources on IA and on the start-up's GP port. enable now
instantiates only the top cell, so the same deck serves every
configuration, the flat macro included. The port current also holds the
drain leakage of XSG, so kick_residue reads 0.7 pA at tt (mirror and OTA
extracted) where the device current read 0.4 fA (core extracted).

6.6 Wiring spike on the leg probe
---------------------------------

With lavref_mirror extracted the kick bench read ia_peak_ratio 21.6 at tt
(1.27 on the schematic). The probe carried a spike of 389 nA for about 6 ns
at the EN edge, the charge of the mirror's wiring as ENI switches, which no
device current makes. The kick needs microseconds to pull GP down, so the
peak is now read from 1 us after the EN edge (``benches/figures.inc``), and
a test record with such a spike (``figures_edge_spike.sp``) must give the
kick's own peak.

6.7 Supply current ringing under the trapezoidal rule
-----------------------------------------------------

A transient of the power-down state with the trapezoidal rule rings on
i(vdd) by about 1.3 uA from step to step. The mean over 100 us then depends
on where the window ends: at tt a copy of pd (core extracted) read -2.2 nA
over 1100 to 1200 us, where Gear integration reads 0.080 nA. pd, enable and kick now run
with Gear integration. idd_off at 70 C and 1.98 V read 0.165 nA before and
after, and in the model bench's copy of the EN rise at tt the wake-up moved
from 86.80 to 86.87 us.

6.8 Routes of the macro against the via rules
---------------------------------------------

The first macro (``layout/lavref.tcl``) failed DRC in both decks: 96 via3
enclosures (``lavref::via`` painted metal4 of 0.38 x 0.32 um, 0.005 um short
of the 0.065 um enclosure in y), 81 metal3 islands under the 0.24 um2 area
where a via2 and a via3 were stacked on a port, and 10 via2 spacings where a
route landed beside a block's own via2 under its port label. The via3 pad is
now 0.40 x 0.40 um, a stack through metal3 gets a 0.5 x 0.5 um pad, and a
port label on metal2 within 0.6 um of the block's own via2 is taken at that
cut on metal3. Vias on the lowest ports of lavref_out also lay 0.025 um below
the outline, which the LEF check found, so the core sits 1 um above the
macro's lower edge.

6.9 LEF pins and size from Magic
--------------------------------

Setting a pin's class and use with ``::port class`` failed with an empty
message, because Magic's command is ``magic::port`` and the global name does
not reach it. The pins are now set with ``magic::port``. The first LEF also
gave the macro twice its size, because FIXED_BBOX is read in lambda (0.01 um
in the kit's technology file), not in the internal units that ``box values``
returns.

6.10 Planted fallback that no longer converged
----------------------------------------------

With every block extracted, the planted fault stab_fallback stopped on an
ngspice error ("Transient op failed, timestep too small") instead of on the
operating-point check, because its 10 ps fallback transient no longer
converged at all. The fault's command then failed without the message that
shows the check at work. The patch now runs the fallback over 10 us in
100 ns steps, which ends before the loop has settled, and the check stops
the run at ss_cold with ZA - ZB over 2 mV.

7. Model
========

7.1 Knee fit that stopped on a faulted circuit
----------------------------------------------

The model bench first took the knee where the slew line meets the
exponential of the last approach run back in time. With one IO2 mirror unit
missing (fault io2_unit_missing) the rise at tt is slow (5.1 mV/us) and the
last approach fast (tau 24.9 us), so the exponential run back to the start
of the slew lies 0.67 V under the final value of 0.47 V and never meets the
line, and the bench stopped with no figure. ota_tail_latch broke it the same
way, and at ff_hot the window of the last approach held only 6 samples. A
bench that stops cannot show a fault moving the model's figures.

A least-squares knee over the whole record from the start of the slew was
tried first (records of the enable deck with every block extracted). The model's sharp corner then dominated the fit and missed the
overshoot that sets the wake-up, which read 60.8 against 86.9 us at tt (30%)
and 61.4 against 80.3 us at ff_hot (24%), over the 15% of model_wake. The
knee is now fitted by least squares over the last approach alone, whose
window runs from the error's last fall through 2% to its last fall through
0.5%, resampled at 50 even steps. The clean circuit then reads 1.4%, 2.1%
and 0.5% at tt, ss_cold and ff_hot, and the faulted copy prints its figures
at every corner (the fault's entry in signoff/lavref.toml gives them).

6.11 Comparator output of the first drawn start-up
--------------------------------------------------

The first layout of lavref_startup failed the dip at tt with the start-up
extracted (the other blocks as schematics): LIVE carried 12.8 fF of wiring,
much of it coupled to DIODE, CD and VDD, and the kick did not re-arm after
the dip to 0.6 V. The comparator, XNQ, XLP, XPDF and the load were moved so
that LIVE is short, which brought it to 6.2 fF and the dip at tt to 122.5 us.
ss_cold still failed, which section 3.8 traces to CD.

6.12 Planted faults in drawn blocks
-----------------------------------

Once lavref_mirror and lavref_ota were drawn, a fault that patched only a
block's schematic could no longer reach a row: signoff matches the layout
against the patched schematic first, and the mismatch is a crash rather than
a catch. ota_tail_latch and io2_unit_missing now patch the schematic and
the layout script alike and rebuild the layout (``build = "make layout"``),
so LVS still matches and the row sees the slip.

6.13 Blocks placed at their origin
----------------------------------

The first top cell placed each block with ``getcell`` at the box, which put
the block's own origin there rather than the lower left of its outline, so
lavref_bias (drawn about its centre) landed 67.5 um to the left of where its
ports were computed, and a stale lavref.mag from an earlier run was read in
under the new drawing. The top cell now places each block with
``getcell ... child ll parent X Y`` and deletes its build folder first, as
the block drivers do.

8. Trimmed output stage
=======================

lavref_out_trim keeps the stack of lavref_out (VREF = VGS10 - VGS9 + VGS11)
and adds the trim to M10. M10 is four lvt units of W 1 um, L 20 um in
series, and under it hangs a chain of 15 units, each a regular-threshold
device of 0.56 to 4.5 squares followed by zero to three lvt pieces (W 1.78
um, L 4 um). A binary tree of 30 nfet switches driven by T[3:0] and TB[3:0]
connects the tap under unit k to VSS for code k, so each code step adds one
unit at the source end of M10. The regular device raises VGS10 with a
negative slope, the lvt pieces under it add density with a positive slope,
and the counts keep the slope change of every unit small. M11 moved to the
L 4-8 bin (W 25 um, L 5 um) and M10 to W/L 1/80 to lower the level, and M9
has 14 devices. The header of the
lavref_out_trim netlist gives the derivation. The schematic of the block is
shown below, with the five shared blocks simulated from their extraction.

::

   IO1 ──┬──────────────┬─────────────── gate of every M10, chain and M9 device
         │              │
        M10 (4 x lvt)  M9 (14 x 01v8) ── D9 ── XSW9 ── VDD
         │              │
        P0 ── unit 1 ── P1 ── unit 2 ── ... ── P14 ── unit 15 ── VSS
         │               │                      │
         └──── tap decoder (T0..T3, TB0..TB3) ──┴──────────────── VSS
                        │
   VREF ── M11 (2 x 2 lvt, W 25, L 5) ── B ── sink (4 units from NW) ── VSS

8.1 Level too high for the trim range
-------------------------------------

A regular-threshold chain can only raise VGS10, so code 0 is the lvt-only
stack and must sit about 35 mV under 0.500 V at tt, or the fs part cannot be
trimmed down. The stack of lavref_out, placed with its least-squares slope at
zero over -40 to 85 C, sits at 517 mV (tt, scratch probes fed by copies of
the mirror legs, shared blocks extracted). M9 in seven other bins and sizes
moved that level by under 6 mV, and M10 in the lvt L 2-4 bin raised it. M11
in the L 4-8 bin (W 25 um, L 5 um) lowered it by 31 mV and M10 at W/L 1/80
(four units of W 1 um, L 20 um, with 14 M9 devices) by another 17 mV, so code
0 sits at 468.8 mV at tt, 440.5 mV at sf and 497.1 mV at fs (trim, schematic).

8.2 Flavour steps that are not slope-neutral
--------------------------------------------

With M10 in moderate inversion, a regular piece at its source end sits near
its own threshold, so the first pieces shift the level by a flavour step and
later ones mostly add length. Added alone (scratch probes, tt), 32 regular
pieces of W 8 um, L 4.5 um raised the zero-slope level by 73 mV, but the
slope fell by 85 uV/K, most of it in the first ten pieces. Three to one lvt
pieces of W 2 um, L 4.5 um under each of the first pieces, and one in a few
later units, kept the slope within 16 uV/K over the whole chain in the probes
and within 4 uV/K between codes 0, 8 and 15 in the trim bench.

8.3 Wake-up slowed by the chain gates (closed)
----------------------------------------------

Every chain gate hangs on IO1, which charges from its mirror leg at I/2. The
first chain had 42 regular pieces of W 8 um, L 4.5 um and 24 lvt pieces of
W 2 um, L 4.5 um under an M10 of eight W 2 um, L 20 um units, about 2000 um2
of gate or 17 pF on IO1, and missed the wake row (enable, schematic of
lavref_out_trim, shared blocks extracted), as listed below.

==========  ==========  ==========  ==========
Corner      code 0      code 8      code 15
==========  ==========  ==========  ==========
tt          596.3 us    545.5 us    472.4 us
ss_m40      758.9 us    649.8 us    561.1 us
ff_85       499.6 us    478.7 us    432.3 us
==========  ==========  ==========  ==========

Four attempts with less gate on IO1 were made (trim and enable, schematic),
and the fourth is kept.

1. Regular pieces of W 2 um, L 1.125 um (L 1-2 bin), 16 times less gate.
   The wake-up fell to 131 to 194 us at tt, but the pieces are far more
   negative in slope (kt1 -0.417 in that bin): the slope at code 8 read
   -64 uV/K against -5.6 uV/K at code 0, tc_ppm 155.7 and the largest step
   10.6 mV.
2. Regular pieces of W 4 um, L 2.25 um (W 3-5, L 2-4 bin) with lvt pieces of
   W 1 um, L 2.25 um. The wake-up read 243.8 to 321.4 us at ss_m40, but the
   slope at code 8 fell by 54 uV/K from code 0 and tc_ppm was 150.3 at tt.
3. The same with about twice the lvt pieces in units 1 to 8. The slope
   change fell to 7.3 uV/K, but unit 1 alone stepped 15.6 mV and code 1 at
   fs read 509.9 mV, so the fs part could not be trimmed within 1%
   (error_pct 1.29).
4. The squares of each unit kept, but each unit drawn as one regular device
   in the narrowest bin whose vth0 lies within 12 mV and kt1 within 0.003 of
   the W 7+, L 4-8 bin (W 1.68-3 um at L 2-4, 4-8 and 8-20 um). The gate
   area of a square is W^2, so the eight pieces of unit 15 (4.5 squares,
   288 um2) became one W 2 um, L 9 um device (18 um2). Units 1 to 5 need
   0.56 squares, which no narrow bin reaches at L 2 um or more, and stay at
   W 7.2 um, L 4.05 um. M10 went to four W 1 um, L 20 um units (W/L 1/80,
   80 um2) and M9 to 14 devices, and the lvt pieces to W 1.78 um, L 4 um
   (2.25 squares). The gate on IO1 fell to about 680 um2 (5.8 pF), and the
   wake-up to 133.9 to 188.9 us at tt and 190.9 to 272.5 us at ss_m40. In the
   scratch probes at tt (fed by copies of the mirror legs, schematic) M10 at
   W 1 um raised the slope by 19 uV/K, which two fewer M9 devices took
   back, and M9 at L 1 um would have lowered it by 83 uV/K, so M9 keeps
   L 1.5 um. With two lvt pieces in unit 6 and two in unit 9 the
   slope change read 5.18 uV/K at ff_85, because code 8 fell 5.2 uV/K under
   codes 0 and 15 (trim, schematic). One lvt piece moved from unit 9 to unit
   6 brought ff_85 to 1.11 uV/K, but ss_m40 then read 5.02 uV/K with code 8
   that much over both ends. The corners pull code 8 in opposite
   directions, so half a piece (W 3.56 um, L 4 um, 1.12 squares) went back
   from unit 6 to unit 9. This design is kept, and its figures are in
   section 8.5.

8.4 Records split by ngspice notes
----------------------------------

The first trim bench echoed each code's VREF into a log that also held
ngspice's standard error, and a gmin-stepping note cut the record of code
14 in two, so the code went missing. The bench now writes standard error to
a file of its own (trim.err) and still checks both for errors, and a record
that is missing or garbled stops the bench.

8.5 Figures
-----------

The trim bench gives the figures below at the five corners (trim, schematic
of lavref_out_trim with the five shared blocks extracted, no mismatch). The
slopes come from sweeps at codes 0, 8 and 15 in 25 C steps, and only the
best code is swept in 5 C steps for the box figure. A run takes 78 s at tt on
one core (2 min 47 s with four sweeps in 5 C steps) and about 13 min at
ss_m40, where every operating point needs gmin stepping.

==========  =======  ==========  ===========  ===========  ==========  ===============
Corner      code     error_pct   min_step_mv  max_step_mv  tc_ppm      slope_delta_uvk
==========  =======  ==========  ===========  ===========  ==========  ===============
tt          6        0.126       3.559        6.902        97.71       0.932
ss_m40      1        0.360       3.620        6.667        80.12       4.598
ff_85       8        0.033       3.522        7.650        105.68      3.201
sf          12       0.287       3.512        7.011        107.39      1.153
fs          0        0.583       3.603        6.796        74.68       2.990
==========  =======  ==========  ===========  ===========  ==========  ===============

The code range runs from 468.8 to 540.0 mV at tt (-42.5 to +28.8 mV about
code 8), from 440.5 to 511.9 mV at sf and from 497.1 to 568.1 mV at fs, so
the fs part trims only at code 0.

The tc deck and the enable bench give the figures below at codes 0, 8 and
15 (tc and enable, schematic of lavref_out_trim with the five shared blocks
extracted, no mismatch). tc at code 8 holds at every corner, and the stretch
figure of 80 ppm/C at tt is missed (96.2 ppm/C).

==========  ==========================  ==========================  ===========
Corner      tc, codes 0, 8, 15 (ppm/C)  vref_v, codes 0, 8, 15 (V)  idd_na, 8
==========  ==========================  ==========================  ===========
tt          79.8, 96.2, 91.3            0.4688, 0.5113, 0.5400      135.64
ss_m40      74.8, 89.9, 88.0            0.4915, 0.5325, 0.5602      105.35
ff_85       85.4, 105.7, 96.0           0.4533, 0.4998, 0.5300      175.39
sf          85.6, 103.6, 96.1           0.4405, 0.4833, 0.5119      136.43
fs          74.7, 89.7, 87.2            0.4971, 0.5392, 0.5681      134.69
==========  ==========================  ==========================  ===========

The enable bench gives the wake-up times below (enable, schematic of
lavref_out_trim with the five shared blocks extracted). The line and stab
decks give the VREF change across 1.62 to 1.98 V, the larger of -40 and
85 C, and the phase margin at code 8 (line and stab, same netlists).

==========  ==========================  ===========  ==========
Corner      wake_us, codes 0, 8, 15     line (mV)    pm (deg)
==========  ==========================  ===========  ==========
tt          188.9, 163.4, 133.9         1.79         68.4
ss_m40      272.5, 229.6, 190.9         1.79         70.6
ff_85       153.9, 138.0, 123.0         1.79         67.5
sf          179.7, 153.2, 124.1         (1.81)       68.5
fs          200.3, 176.2, 148.5         1.78         68.2
==========  ==========================  ===========  ==========

The figure in brackets at sf is the 85 C sweep alone, because the -40 C
sweep of this netlist found no operating point (section 8.6).

With 50 mismatch samples at tt the enable deck gives VREF from 500.88 to
518.70 mV with a sigma of 4.03 mV at code 8, a sigma/mean of 0.0079, and
wake-up times from 155.9 to 172.4 us (mc, enable deck with 50 samples,
schematic). Three sigma of mismatch (12.1 mV) stays inside the code range at
tt. The trim bench has not yet run with mismatch samples.

8.6 Line sweep without an operating point at sf
-----------------------------------------------

With the half pieces of units 6 and 9 drawn as single lvt devices of
W 3.56 um, L 4 um, the line sweep at sf and -40 C stopped at 1.80 V with no
operating point, and the row had no value (line, schematic of
lavref_out_trim, shared blocks extracted). The first chain and the design
before the half pieces completed the same deck with 1.42 mV. Steps of
10 mV, a sweep upwards from 1.62 V, and more gmin and source steps did not
help (scratch copies of the flattened deck). W 3.56 um puts the device in
the lvt W 3-5 bin, the only one of the chain outside the bin of the other
lvt pieces. Each half piece is now two W 1.78 um, L 4 um pieces in parallel,
which keeps its 1.12 squares and its gate area and puts it in the common
bin. The sweep then completes at sf and -40 C with 1.42 mV, and the trim
bench gives slope changes of 0.85, 4.32, 3.14, 1.22 and 2.89 uV/K at tt,
ss_m40, ff_85, sf and fs against 0.93, 4.60, 3.20, 1.15 and 2.99 before
(line and trim, same netlists, no mismatch). The tables of section 8.5 are
from the netlist before this change.

9. Trimmed grade benches
========================

The benches of lavref run on lavref_trim from ``benches/trim/`` and share
the measurement includes and post scripts of ``benches/``. The TRIM pins are
driven by the two-inverter driver of the EN pin in the ven domain
(``benches/trim/drivers.inc``), from the corner's code
(``benches/trim/pins.inc``) or, in tstep, from edges of their own. The top
cell and lavref_trim_in carry estimated wire loads, whose sources are given
in their headers. A trim input at 1.62 V with VDD at 1.98 V draws 55 pA at ff
and 85 C (transient of lavref_trim_in alone, schematic), against 0.5 nA.

9.1 Routes of the trimmed top
-----------------------------

The top cell first carried no wire loads. With the routes taken from the
drawn lavref macro and lavref_out_trim still an untrimmed copy of
lavref_out, the enable bench on lavref_trim is compared below with the
lavref macro extracted flat at the same process, supply and temperature
(enable, lavref_trim with the trim blocks as schematics and the shared
blocks extracted).

================================  ==============  ===================
Case                              lavref_trim     lavref, macro flat
================================  ==============  ===================
tt                                81.7 us         93.3 us
ss, 1.62 V, 0 C, high R and C     209.2 us        192.8 us
ff, 1.98 V, 70 C, low R and C     76.3 us         83.5 us
================================  ==============  ===================

The typical case is 12% short, over the 10% that the wire loads aim for.
That copy of the output stack was a schematic with no wiring of its own,
where the drawn lavref_out carries 96 fF, so the rest of the difference
belongs to the output stack's own wire loads.

9.2 Trim excursion read as lacking its unit
-------------------------------------------

On a scratch stack with a real code step, tstep printed an excursion of
0.0666 mV at ss_m40, and the sign-off refused it as a figure that seemed
not to be in mV. A small excursion is the expected result of a good step,
so the tstep bench lists ``settle_us`` and ``excursion_mv`` as printed.

9.3 Trim step before VREF had settled
-------------------------------------

The first tstep deck raised EN at 20 us and stepped the code at 600 us.
With the trimmed stack's slow wake-up (section 8.3) VREF still moved by
2.7 mV over the 100 us before the first step at ss_m40, and tstep.tcl
refused the record. The deck now starts from the checked operating point
with EN high, so VREF is settled at code 7 from the start, and steps at
300 and 800 us.

At sf the measure then refused the window before the second step, in which
VREF moved by 0.67 mV. The drivers of bits 0 to 2 switch a few ns before
TRIM3 crosses its midpoint, and VREF moves with them. The settled windows
now end 1 us before each edge, and the step windows start there. The test
record ``tstep_lead.dat`` holds that case.

9.4 Line sweep with no operating point at ff and -40 C
------------------------------------------------------

The line row runs at -40 and 85 C at every corner, and at ff_85 and -40 C
the first sweep point (VDD 1.62 V) found no operating point, while the
checked operating point at 1.98 V had converged. The shared starting guess
holds the start-up's nodes at the corner's own supply, 1.98 V there. The
sweep now runs down from 1.98 V, which converged at every corner and both
temperatures.

9.5 Dip record without the kick
-------------------------------

Once dip.tcl also read how long the kick stays on after the return, the
dip deck of lavref_trim stopped with a record that lacked
``v(xdut.xst.kick)``. The deck now saves and writes that node, as the
deck of lavref does.

9.6 Figures
-----------

Every bench ran once at each corner on one copy of the tree, taken while
lavref_out_trim was still being revised, so later revisions of that block
are not covered here. The whole run of ``make test`` on commit d4d7e61
gives the figures of the final netlist, which the README lists with their
margins (section 6.2) (lavref_trim, trim blocks as schematics, shared blocks
extracted, no mismatch unless stated). On that copy the trim bench at tt
gave code 6, error_pct 0.23, steps of 3.55 to 6.90 mV, tc_ppm 99.4 and a
slope change of 1.67 uV/K. Every row and project row is met, and the
stretch row tc_typ is missed at tt (97.9 ppm/C against 80).
mc gave sigma/mean 0.00858 over 50 samples at tt, and escape at most
0.00033% over 30 samples at tt and at most 0.00039% without mismatch at
the other corners.

==========  ==========  =========  ==========  =========  =============  ==========  ==========
Corner      wake        rewake     dip         tc         line           settle      excursion
==========  ==========  =========  ==========  =========  =============  ==========  ==========
tt          156.4 us    206.2 us   186.5 us    97.9       1.39, 1.79 mV  5.04 us     0.148 mV
ss_m40      224.6 us    246.8 us   231.2 us    90.2       1.40, 1.79 mV  1.35 us     0.131 mV
ff_85       132.1 us    159.6 us   257.5 us    107.5      1.37, 1.79 mV  6.74 us     0.161 mV
sf          146.3 us    193.6 us   242.6 us    105.4      1.42, 1.81 mV  6.11 us     0.174 mV
fs          169.9 us    212.0 us   161.3 us    91.3       1.36, 1.78 mV  3.93 us     0.137 mV
==========  ==========  =========  ==========  =========  =============  ==========  ==========

tc is in ppm/C over -40 to 85 C at code 8, and line is given at -40 and
85 C. The code step from 7 to 8 reads 5.36 to 6.27 mV in tstep. The
power-down current at 85 C and 1.98 V is at most 0.63 nA (ff_85, code 15),
the phase margin at least 67.5 deg (ff_85), the rejection at 1 kHz at least
43.2 dB (ss_m40), the kick peak at most 1.40 times its final value (sf) and
its residue at most 0.0013 nA (ff_85). After the dip at ff_85 the kick stays
on for 162.8 us, against 3.1 to 4.8 us at the other corners.

9.7 Balance check under mismatch
--------------------------------

The shared operating-point check stopped a run whose ZA - ZB exceeded 2 mV.
With 30 mismatch samples of the trim bench at tt, samples 12 and 24 stopped
at the first operating point with 2.2 mV and gave no value, and the same two
did so at ff_85 (trim with 30 samples, at tt in a whole run of
``make test`` on a clean clone and at ff_85 on its own). Those points were balanced: VREF read
0.509 V and the supply 126 nA. A balanced loop sits at the OTA's input
offset, whose sigma is about 1 mV, so a 2 mV bound lies two sigma out. The
unbalanced points that the check exists for read 79 mV (a 10 ps transient
fallback at ss_cold, section 3.2) and 494 mV (the planted fault
stab_fallback at ss_cold). The bound is now 10 mV in benches/opcheck.inc,
benches/sweepcheck.inc and the trim bench's own checks, and stab_fallback
still stops the run.
