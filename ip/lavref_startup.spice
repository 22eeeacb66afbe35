* ------------------------------------------------------------------------------
* lavref_startup.spice   level-sensing start-up kick on GP
* ------------------------------------------------------------------------------
* Kick
*   While KICK is high XKS connects the limiter XLM, which pulls a current Ik
*   out of DIODE, and XSG ties DIODE to GP. The pfet diodes XPD carry Ik, so GP
*   settles at their VSG for Ik instead of falling to VSS. Each XPD has W/L
*   0.3, or 12 mirror units of W/L 1/40, so a mirror unit carries Ik/36 and
*   legs IA and IB carry Ik/18. XLM is eight nfet_01v8_lvt in series with
*   their gates on ENI. DIODE sits only 0.5 to 1 V up, so the stack is in
*   triode and Ik goes as uCox (VDD - VT) VDIODE, while the loop gives
*   I = alpha uCox UT^2. Both carry uCox, so Ik/I moves by less than two over
*   the corners (means over the kick of an EN rise at 20 us, schematic):
*     ss, 0 C, 1.62 V    Ik 256 nA   I 15 nA
*     tt, 27 C, 1.8 V    Ik 383 nA   I 18 nA
*     ff, 70 C, 1.98 V   Ik 494 nA   I 22 nA
*   No leg exceeds 2 I while GP is held (IA peaks at 1.06 to 1.43 times its
*   final value in enable), so ZA stays inside the OTA's range.
*
* Release
*   SENSE holds KICK high. XMD on NB pulls SENSE down. Each XMD has the W/L of
*   the whole M6 (four strings of four), and at the low currents of the
*   release it carries about a third of the M6 current I6, so the seven give
*   about 2 I6. XPC pulls SENSE up with a copy of the diode current, fifteen
*   narrow pfets in series on DIODE that give 2 to 3 nA during the kick. XMD
*   overtakes XPC at I6 near 1.5 nA, or I/12. SENSE then slews down to the
*   falling threshold of the Schmitt trigger while NB keeps charging, so KICK
*   falls at I6 of 0.19 I (tt), 0.24 I (ss, 0 C) and 0.22 I (ff, 70 C), under
*   half the final current at every corner.
*
* Loop comparator
*   The kick must start whenever the loop runs under its release level with
*   EN high, also when the loop current is 0.3 to 2 nA after a supply dip and
*   no node is at zero. The core itself provides the reference: with every
*   branch at I, ZA - ZB rises from n UT ln 4 - UT ln 49 (about -50 mV) near
*   zero current to 0 at the final current (lavref_bias.spice). The pair XCA, XCB compares ZA
*   with ZB, and its ZA side is two units against one, so it balances at
*     ZA - ZB = -n UT ln 2 = -24 mV (tt), -23 mV (ss, 0 C), -28 mV (ff, 70 C)
*   which the open-loop sweep of the core places at about 0.35 I, 0.31 I and
*   0.36 I. The threshold is a ratio and a PTAT voltage, so it does not depend
*   on the absolute current, and it holds at any current above leakage.
*   The load mirror XCL turns the balance into LIVE, high while the loop is
*   above that level. When LIVE falls, XPDF pulls SENSE up against XMD and the
*   kick starts. The units are W 3, L 5 (pair sigma 1.7 mV) and the mirror
*   W 1, L 4 (2.9 mV a device, about 3 mV at the threshold), which is small
*   against the 24 mV between the threshold and the balanced loop.
*   The tail XCT is two W 1.5, L 5 units in series on NW, a tenth of an NW
*   unit, so it carries I/20. It slews LIVE (about 10 fF) at under 1 nA, or
*   30 us for the whole swing. That is fast enough to re-arm after a dip, but
*   slower than the first kick, so XLP holds LIVE high while ENI is low and
*   the first release is left to XMD and XPC. XNQ, a narrow lvt device at
*   VGS = 0, is the only pull-down on LIVE when every current is zero, so a
*   dead loop still reads as low.
*
* Supply steps
*   A dip is read through the load gate CD, which carries picoamperes after
*   the dip. About a third of its capacitance (wiring to VSS, CT and ZA, the
*   drain junctions of XCA) does not follow VDD, so drawn without help CD
*   moved by 63 to 64% of the 1 V edges (ss, 0 C, dip to 0.6 V). On the fall
*   CD stayed 0.2 V up, the pair had no headroom left and LIVE was still at
*   0.23 V at the bottom. On the return XCL2 sourced 2.6 nA into LIVE against
*   0.35 nA in XCB, LIVE climbed to 0.9 V before XPDF had lifted SENSE, and
*   the loop then decayed faster than the comparator could follow.
*   XCC, the kit's MIM capacitor of 10 x 5 um, holds CD to VDD. It gives
*   106 fF (90 fF with the low and 122 fF with the high capacitor models)
*   at any voltage left in a dip, about three quarters of the node, so CD
*   moves with both edges, LIVE is near VSS at the bottom of the dip and
*   XCL2 sources almost nothing on the return, and SENSE reaches VDD with
*   the supply. An ideal capacitor re-armed the dip to 0.6 V (ss, 0 C) at
*   20 fF as drawn and at 50 fF with the wiring of LIVE and CD doubled, so
*   even the low model keeps a margin near two. CD, about 150 fF in all,
*   settles through the gm of XCL1 in about 15 us at ss, 0 C, inside the
*   slew of LIVE. A MOS capacitor here, with source and drain on one node,
*   sent every dc and ac operating point into gmin stepping.
*
* Defined levels
*   While the kick is off, XPU ties DIODE to VDD, XCGN puts the gates of the
*   XPC chain on VSS and XPCS cuts the chain from SENSE, so every node of the
*   chain sits at VDD. While kicking, XCGP puts the chain gates on DIODE. The
*   limiter nodes are tied to VSS by their ENI gates.
*
* Schmitt trigger
*   SENSE moves at nanoamperes, and a plain inverter toggled KICK for a few
*   microseconds when KICKB coupled back into a slowly crossing SENSE. The
*   Schmitt trigger (rising threshold 0.9 to 1.0 V, falling 0.5 to 0.65 V)
*   makes each kick one event. While ENI is low XPRE holds SENSE at VDD, so
*   every EN rise starts with a kick.
*
* Static current
*   After release KICK is at VSS, XSG sits at VGS under -0.5 V and takes
*   under 1e-13 nA out of GP (ikick_na in enable). The comparator tail is the
*   only current left, so the block draws 0.50 nA (ss, 0 C), 0.69 nA (tt) and
*   1.01 nA (ff, 70 C, 1.98 V) from VDD (means over the last 100 us of an EN
*   rise, schematic). While ENI is low the limiter is off, NW is clamped and
*   GP is at VDD, so only leakage flows.

.subckt lavref_startup VDD VSS ENI NB GP ZA ZB NW

* kick current, eight in series
* Triode at 0.5 to 1 V across the stack, 250 to 490 nA over the corners.
* The stack gates sit on ENI and a single switch on KICK feeds it, so the
* nodes inside the stack stay tied to VSS while the kick is off and the
* operating point has no node held by leakage alone.
XKS    DIODE  KICK   L0     VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM1   L0     ENI    L1     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM2   L1     ENI    L2     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM3   L2     ENI    L3     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM4   L3     ENI    L4     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM5   L4     ENI    L5     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM6   L5     ENI    L6     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM7   L6     ENI    L7     VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLM8   L7     ENI    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet diode, 3 x 12 mirror units
* W/L 0.3 each against 1/40 for a mirror unit, so a unit carries Ik/36
XPD1   DIODE  DIODE  VDD    VDD  sky130_fd_pr__pfet_01v8     W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPD2   DIODE  DIODE  VDD    VDD  sky130_fd_pr__pfet_01v8     W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPD3   DIODE  DIODE  VDD    VDD  sky130_fd_pr__pfet_01v8     W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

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

* kick copy from DIODE, fifteen in series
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
XPC12  C12    CG     C11    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC13  C13    CG     C12    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC14  C14    CG     C13    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC15  C15    CG     C14    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCS   SENSE  KICKB  C15    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* chain gate, DIODE while kicking, VSS otherwise
XCGP   CG     KICK   DIODE  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCGN   CG     KICKB  VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
XCT1   CT     NW     T1     VSS  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XCT2   T1     NW     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* default pull-down on LIVE at zero current
XNQ    LIVE   VSS    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* arm while LIVE is low, minimum size
XPDF   SENSE  LIVE   VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arm while disabled, minimum size
XPRE   SENSE  ENI    VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LIVE high while disabled
* The comparator slews LIVE at under 1 nA, so LIVE starts high at EN and the
* release of the first kick is left to XMD and XPC.
XLP    LIVE   ENI    VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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
XDP    KICK   KICKB  VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN    KICK   KICKB  VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_startup
