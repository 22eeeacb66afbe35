* ------------------------------------------------------------------------------
* lavref_startup.spice   level-sensing start-up kick on GP
* ------------------------------------------------------------------------------
* Kick
*   While KICK is high XKS connects the limiter XLM, which pulls a current Ik
*   out of DIODE, and XSG ties DIODE to GP. The pfet diodes XPD carry Ik, so GP
*   settles at their VSG for Ik instead of falling to VSS. XCDK puts the
*   comparator load XCL1 on DIODE while kicking (see Arming), so the diode is
*   two XPD of W/L 0.3 and XCL1 of W/L 0.25, 34 mirror units of W/L 1/40. A
*   mirror unit carries Ik/34 and legs IA and IB carry Ik/17. XLM is seven
*   nfet_01v8_lvt in series with their gates on VDD. DIODE sits only 0.5 to
*   1 V up, so the stack is in triode and Ik goes as uCox (VDD - VT) VDIODE,
*   while the loop gives I = alpha uCox UT^2. Both carry uCox, so Ik/I moves by
*   less than two over the corners. Eight units gave the means below over the
*   kick of an EN rise at 20 us (schematic), and seven give 8/7 of Ik:
*     ss, 0 C, 1.62 V    Ik 256 nA   I 15 nA
*     tt, 27 C, 1.8 V    Ik 383 nA   I 18 nA
*     ff, 70 C, 1.98 V   Ik 494 nA   I 22 nA
*   Seven units make up for the share of Ik that XCL1 takes, so the legs run
*   at 1.0 to 1.5 I while GP is held and no leg exceeds 2 I, so ZA stays
*   inside the OTA's range. With eight units and XCL1 the tt wake-up peaked
*   0.3 mV under the 1% band and its timed model no longer followed it.
*
* Release
*   SENSE holds KICK high. XMD on NB pulls SENSE down. Each XMD has the W/L of
*   the whole M6 (four strings of four), and at the low currents of the
*   release it carries about a third of the M6 current I6, so the seven give
*   about 2 I6. XPC pulls SENSE up with a copy of the diode current, twelve
*   narrow pfets in series on DIODE (W/L 1/570 against 0.85 for the diode),
*   which give 0.5 to 1 nA. XMD overtakes XPC at I6 near I/50. SENSE then
*   slews down to the falling threshold of the Schmitt trigger while NB keeps
*   charging, so KICK falls at I6 of 0.17 I (tt), 0.15 I (ss, 0 C) and
*   0.19 I (ff, 70 C), under half the final current at every corner (EN rise,
*   start-up extracted, I6 from the dc characteristic of M6). The end of
*   every kick is decided here, whatever started it.
*
* Loop comparator
*   The kick must start whenever the loop runs under its release level with
*   EN high, also when the loop current is 0.3 to 2 nA after a supply dip and
*   no node is at zero. The core itself provides the reference: with every
*   branch at I, ZA - ZB rises from n UT ln 4 - UT ln 49 (about -50 mV) near
*   zero current to 0 at the final current (lavref_bias.spice). The pair
*   XCA, XCB compares ZA with ZB, and its ZA side is two units against one,
*   so it balances at
*     ZA - ZB = -n UT ln 2 = -24 mV (tt), -23 mV (ss, 0 C), -28 mV (ff, 70 C)
*   which the open-loop sweep of the core places at about 0.35 I, 0.31 I and
*   0.36 I. The threshold is a ratio and a PTAT voltage, so it does not depend
*   on the absolute current, and it holds at any current above leakage.
*   The load mirror XCL turns the balance into LIVE, high while the loop is
*   above that level. The units are W 3, L 5 (pair sigma 1.7 mV) and the
*   mirror W 1, L 4 (2.9 mV a device, about 3 mV at the threshold), which is
*   small against the 24 mV between the threshold and the balanced loop.
*   The tail XCT, W 1.5, L 10 on NW, is a tenth of an NW unit, so it carries
*   I/20 and slews LIVE at under 1 nA. XNQ, a narrow lvt device at VGS = 0,
*   is the only pull-down on LIVE when every current is zero, so a dead loop
*   still reads as low.
*
* Arming
*   While LIVE is low, XPDF pulls SENSE to VDD and the kick starts. Left to
*   itself the comparator would hold the kick: after a dip the MIM capacitor
*   XCC lifts CD with the supply to about 0.3 V over its level, so XCL2 is
*   off and LIVE rises only as fast as the pair current pulls CD down, which
*   took 147 to 178 us. XCDK therefore ties CD to DIODE while KICK is high.
*   XCL2 then sees the diode's VSG and drives LIVE to VDD within a
*   microsecond, XPDF lets go and the kick ends on NB. After release CD starts
*   from below its level, where the diode XCL1 settles it in microseconds, so
*   LIVE reads the loop again at once and a released kick starts again only
*   if the comparator finds the loop under its threshold.
*   Right after a dip the loop is still starved while XSG pulls GP down from
*   0.4 to 0.7 V under VDD, and NB, which still holds most of its charge, would
*   end that kick within a few microseconds. XPDB holds SENSE at VDD until the
*   mirror runs. XGC, one pfet of W/L 1/48 on GP, is 0.84 of a mirror unit and
*   sources 0.42 Im for a mirror at Im. XNC, W 0.42, L 5 on NW, is 1/18 of the
*   one-unit NW diode, which carries IO3 = In/2, so it sinks In/36. BLK is
*   low, and XPDB holds, while
*     0.42 Im < In / 36,  that is  Im < In / 15
*   which is true while GP is high and false as soon as XSG has pulled GP down
*   to DIODE and the mirror runs at about I. In steady state BLK sits at VDD
*   and XNC draws In/36 through XGC, 0.3 to 0.7 nA. With XNC at a fifth of
*   the NW unit (Im < In/4.2) the hold lasted longer, but the copy drew 1.5 to
*   2.2 nA, over the budget of the released start-up.
*
* Supply steps
*   A dip is read through the load gate CD, which carries picoamperes after
*   the dip. About a third of its capacitance (wiring to VSS, CT and ZA, the
*   drain junctions of XCA) does not follow VDD, so drawn without help CD
*   moved by 63 to 64% of the 1 V edges (ss, 0 C, dip to 0.6 V) and the
*   comparator did not fall low. XCC, the kit's MIM capacitor of 10 x 5 um,
*   holds CD to VDD. It gives 106 fF (90 fF with the low and 122 fF with the
*   high capacitor models), about three quarters of the node, so CD moves
*   with both edges and LIVE is near VSS at the bottom of the dip. An ideal
*   capacitor re-armed the dip to 0.6 V (ss, 0 C) at 20 fF as drawn and at
*   50 fF with the wiring of LIVE and CD doubled, so even the low model keeps
*   a margin near two.
*
* Power-down levels
*   ENI falling sets every node within a microsecond, so a short EN low
*   leaves nothing behind. XEB makes a local ENB. XPRE puts SENSE at VDD, so
*   every EN rise starts with a kick, while XDPE and XDNE make the driver of
*   KICK a NOR with ENB, so the kick stays off until ENI rises. With KICK
*   low, XPU holds DIODE at VDD, XKS and XCDK are off and the limiter nodes
*   sit at VSS through their VDD gates. XCGE puts the chain gates on VSS, and
*   XPC and XPCS bring every chain node to VDD. XCDP puts CD at VDD, which
*   turns the load off, XLN holds LIVE at VSS, XBLP holds BLK at VDD, XCTN
*   clears the tail node and XSPN the Schmitt node SP. KU, inside the NOR,
*   is left at about a pfet threshold by its off pfet.
*
* Schmitt trigger
*   SENSE moves at nanoamperes, and a plain inverter toggled KICK for a few
*   microseconds when KICKB coupled back into a slowly crossing SENSE. The
*   Schmitt trigger (rising threshold 0.9 to 1.0 V, falling 0.5 to 0.65 V)
*   makes each kick one event.
*
* Static current
*   After release KICK is at VSS, XSG sits at VGS under -0.5 V and takes
*   under 1e-13 nA out of GP. The comparator tail and XNC are the only
*   currents left, about 0.8 nA (ss, 0 C) to 1.7 nA (ff, 70 C, 1.98 V) from
*   VDD, of which XNC takes 0.3 to 0.7 nA.
*   While ENI is low the limiter and the comparator are off, NW is clamped
*   and GP is at VDD, so only leakage flows.

.subckt lavref_startup VDD VSS ENI NB GP ZA ZB NW

* kick current, seven in series
* Triode at 0.5 to 1 V across the stack, 290 to 560 nA over the corners.
* A single switch on KICK feeds it and the gates sit on VDD, so the nodes
* inside the stack are tied to VSS whenever the kick is off.
XKS    DIODE  KICK   L0     VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM1   L0     VDD    L1     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM2   L1     VDD    L2     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM3   L2     VDD    L3     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM4   L3     VDD    L4     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM5   L4     VDD    L5     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM6   L5     VDD    L6     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM7   L6     VDD    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet diode, 2 x 12 mirror units
* W/L 0.3 each against 1/40 for a mirror unit. XCL1 joins them while
* kicking, so the diode is 34 units and a unit carries Ik/34.
XPD1   DIODE  DIODE  VDD    VDD  sky130_fd_pr__pfet_01v8     W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPD2   DIODE  DIODE  VDD    VDD  sky130_fd_pr__pfet_01v8     W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* DIODE held at VDD while the kick is off
XPU    DIODE  KICK   VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* diode to GP while kicking
* Carries only the charge of GP, so a minimum switch
XSG    GP     KICK   DIODE  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release sense on NB
* Seven times the W/L of M6, about 2 I6 at the release
XMD1   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick copy from DIODE, twelve in series
* The chain gates follow DIODE only while kicking. Otherwise they sit at VSS
* and XPCS cuts the chain from SENSE, so every node of the chain is at VDD.
XPC1   C1     CG     VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC2   C2     CG     C1     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC3   C3     CG     C2     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC4   C4     CG     C3     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC5   C5     CG     C4     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC6   C6     CG     C5     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC7   C7     CG     C6     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC8   C8     CG     C7     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC9   C9     CG     C8     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC10  C10    CG     C9     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC11  C11    CG     C10    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC12  C15    CG     C11    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCS   SENSE  KICKB  C15    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* chain gate, DIODE while kicking, VSS otherwise
XCGP   CG     KICK   DIODE  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN   CG     KICKB  VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGE   CG     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop comparator on ZA - ZB
* The ZA side is twice the ZB side, so the pair balances at
* ZA - ZB = -n UT ln 2, about -24 mV, and LIVE is high above it.
XCA1   CD     ZA     CT     VSS  sky130_fd_pr__nfet_01v8_lvt W=3 L=5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCA2   CD     ZA     CT     VSS  sky130_fd_pr__nfet_01v8_lvt W=3 L=5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XCB    LIVE   ZB     CT     VSS  sky130_fd_pr__nfet_01v8_lvt W=3 L=5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* comparator load, diode on the ZA side
XCL1   CD     CD     VDD    VDD  sky130_fd_pr__pfet_01v8     W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2   LIVE   CD     VDD    VDD  sky130_fd_pr__pfet_01v8     W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load gate held to VDD across supply steps
* About 100 fF, twice the 50 fF that re-armed the worst dip with doubled
* wiring. Top plate on CD, so the bottom plate's substrate load is on VDD.
XCC    CD     VDD    sky130_fd_pr__cap_mim_m3_1  W=10 L=5

* comparator tail, a tenth of an NW unit
* One device, so no node inside the tail is left to leakage in power-down
XCT    CT     NW     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=10 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* default pull-down on LIVE at zero current
XNQ    LIVE   VSS    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* arm while LIVE is low, minimum size
XPDF   SENSE  LIVE   VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold while the mirror is off, minimum size
XPDB   SENSE  BLK    VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror copy against the NW copy
* 0.84 of a mirror unit against 1/18 of the NW unit, so BLK is high while
* the mirror carries more than a fifteenth of the current NW last carried
XGC    BLK    GP     VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNC    BLK    NW     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* load gate on DIODE while kicking
* LIVE goes high with the kick, so the kick ends on NB, and CD starts from
* below its level after release, where the diode XCL1 settles it quickly.
XCDK   CD     KICK   DIODE  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE at VDD while disabled, so every EN rise starts with a kick
XPRE   SENSE  ENI    VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger on SENSE
* XINF raises the rising threshold and the L 5 XIPF lowers the falling one
* (0.99 and 0.57 V at tt). The lvt pull-down keeps the rising one at 0.9 V
* at ss, 1.62 V.
XIP1   KICKB  SENSE  SP     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2   SP     SENSE  VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPF   VSS    KICKB  SP     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN1   KICKB  SENSE  SN     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN2   SN     SENSE  VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XINF   VDD    KICKB  SN     VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick gate driver, rail to rail into XKS and XSG
* A NOR of KICKB and ENB with XDNE, so KICK stays low while disabled
XDPE   KU     ENB    VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDP    KICK   KICKB  KU     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN    KICK   KICKB  VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local ENB
XEBP   ENB    ENI    VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XEBN   ENB    ENI    VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down levels, minimum size
XDNE   KICK   ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLN    LIVE   ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCTN   CT     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPN   SP     ENB    VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCDP   CD     ENI    VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBLP   BLK    ENI    VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_startup
