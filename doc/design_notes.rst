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
