* ------------------------------------------------------------------------------
* lavref_startup.spice   level-sensing start-up kick on GP
* ------------------------------------------------------------------------------
* Kick
*   While KICK is high XKS connects the limiter XLM, which pulls a current Ik
*   out of DIODE, and XSG ties DIODE to GP. The pfet diodes XPD carry Ik, so GP settles at their VSG
*   for Ik instead of falling to VSS. Each XPD has W/L 0.3, or 12 mirror units
*   of W/L 1/40, so a mirror unit carries Ik/36 and legs IA and IB carry Ik/18.
*   XLM is eight nfet_01v8_lvt in series with their gates on ENI. DIODE sits
*   only 0.5 to 1 V up, so the stack is in triode and Ik goes as
*   uCox (VDD - VT) VDIODE, while the loop gives I = alpha uCox UT^2. Both carry
*   uCox, so Ik/I moves by less than two over the corners (means over 35 to
*   45 us of an EN rise at 20 us, schematic):
*     ss, 0 C, 1.62 V    Ik 250 nA   I 15 nA   IA while kicking 0.90 I
*     tt, 27 C, 1.8 V    Ik 380 nA   I 18 nA   IA while kicking 1.13 I
*     ff, 70 C, 1.98 V   Ik 490 nA   I 22 nA   IA while kicking 1.20 I
*     ff, 0 C, 1.98 V    Ik 630 nA   I 20 nA   IA while kicking 1.64 I
*   No leg exceeds 2 I while GP is held, so ZA stays inside the OTA's range.
*
* Release
*   SENSE holds KICK high. XMD on NB pulls SENSE down. Each XMD has the W/L of
*   the whole M6 (four strings of four), and at the low currents of the
*   release it carries about a third of the M6 current I6, so the seven give
*   about 2 I6.
*   XPC pulls SENSE up with a copy of the diode current, fifteen narrow pfets
*   in series on DIODE that give 2 to 3 nA during the kick. XMD overtakes XPC
*   at I6 near 1.5 nA, or I/12. SENSE then slews down to the falling threshold
*   of the Schmitt trigger while NB keeps charging, so KICK falls at I6 of 0.15
*   to 0.4 I (simulated), under half the final current at every corner.
*   Once KICK is low, DIODE rises to VDD and XPC turns off. XMD then holds SENSE
*   at VSS with no current behind it.
*
* Default
*   At zero current GP is at VDD and NB at VSS, so XMD and XPC both sit at
*   zero and SENSE has no level of its own. LIVE gives it one. XPQ, a copy
*   from GP, holds LIVE at VDD whenever the mirror carries any current, the
*   kick included. When GP returns to VDD, XNQ (nfet_01v8_lvt at VGS = 0)
*   discharges LIVE, since pfet_01v8 at VSG = 0 leaks about a thousand times
*   less. With LIVE low, XPDF pulls SENSE to VDD and the kick starts again.
*   The leak sets the re-arm time after a stalled loop, about 0.04 ms at ff,
*   70 C and 3.4 ms at ss, 0 C. At power-on LIVE starts at VSS, and while ENI
*   is low XPRE holds SENSE at VDD, so neither case waits for the leak.
*   SENSE moves at nanoamperes, and a plain inverter toggled KICK for a few
*   microseconds when KICKB coupled back into a slowly crossing SENSE. The
*   Schmitt trigger (rising threshold 0.9 to 1.0 V, falling 0.5 to 0.65 V)
*   makes each kick one event.
*
* Static current
*   After release KICK is at VSS, XSG sits at VGS under -0.5 V and takes about
*   1 pA out of GP at ff, 70 C, 1.98 V. The only pull-up left on is XPQ, which
*   feeds the XNQ leak, 0.2 nA at ff, 70 C, 1.98 V and 0.03 nA at tt. While
*   ENI is low the limiter is off and GP is at VDD, so only leakage flows.

.subckt lavref_startup VDD VSS ENI NB GP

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

* diode to GP while kicking
* Carries only the charge of GP, so a minimum switch
XSG    GP     KICK   DIODE  VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release sense on NB
* Seven times the W/L of M6, about 2 I6 in moderate inversion
XMD1   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD2   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD3   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD4   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD5   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD6   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD7   SENSE  NB     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* kick copy from DIODE, fifteen in series
* 2 to 3 nA during the kick, off once DIODE returns to VDD
XPC1   C1     DIODE  VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC2   C2     DIODE  C1     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC3   C3     DIODE  C2     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC4   C4     DIODE  C3     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC5   C5     DIODE  C4     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC6   C6     DIODE  C5     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC7   C7     DIODE  C6     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC8   C8     DIODE  C7     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC9   C9     DIODE  C8     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC10  C10    DIODE  C9     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC11  C11    DIODE  C10    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC12  C12    DIODE  C11    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC13  C13    DIODE  C12    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC14  C14    DIODE  C13    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC15  SENSE  DIODE  C14    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* loop sense on GP
* A few nA from any mirror current, against a leak of 0.2 nA at most
XPQ1   G1     GP     VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQ2   G2     GP     G1     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPQ3   LIVE   GP     G2     VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* leak to VSS
* W 7.5 L 0.5 gives 0.2 nA at ff, 70 C, 1.98 V and sets the re-arm time
XNQ    LIVE   VSS    VSS    VSS  sky130_fd_pr__nfet_01v8_lvt W=7.5 L=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* default pull-up on SENSE, minimum size
XPDF   SENSE  LIVE   VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arm while disabled, minimum size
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
XDP    KICK   KICKB  VDD    VDD  sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDN    KICK   KICKB  VSS    VSS  sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_startup
