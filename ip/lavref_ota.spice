* ------------------------------------------------------------------------------
* lavref_ota.spice   five-transistor OTA holding ZA equal to ZB
* ------------------------------------------------------------------------------
* Differential loop
*   GP rises when ZA rises above ZB, which lowers the loop current. The input
*   pair is nfet_01v8_lvt in weak inversion, so its range reaches down to ZA
*   near 0.5 V (ff, 70 C) with the tail still above 0.1 V. The tail is one NW
*   unit, a copy of IO3 = I/2, so each side carries I/4 and each load unit
*   sits 25 to 35 mV under the VSG that GP needs for I/2. Divided by the
*   gain of the stage, that difference is a fraction of a millivolt at the
*   inputs (ZA - ZB of 0.29 to 0.31 mV in the operating points of zero at
*   tt, ss_cold and ff_hot, schematic).
*
* Common-mode loop
*   NW is fed by IO3, so the tail also closes a loop through GP. With ZA and
*   ZB near 1 V both input devices sit in deep triode and GP, OD and the tail
*   short together. A fall of GP then raises IO3 (one mirror unit), NW and the
*   tail, which the two load units, each one mirror unit on the same VSG,
*   must supply. The gain around that loop is
*     (tail units / NW unit) x (IO3 unit / load units) = (1 / 1) x (1 / 2) = 0.5
*   With two tail units it is exactly 1, and the macro held a second state
*   near VREF 1 V and 3 to 5 uA for some mismatch draws. The ratio moves with
*   the mismatch of the tail against the NW diode (1.3 mV, about 4% in weak
*   inversion) and of the loads against IO3 (under 1%), so it stays near 0.5
*   for every sample.
.subckt lavref_ota VDD VSS ENB NW ZA ZB GP

* input pair, 2 units a side
* 75 um2 a side gives 0.6 mV sigma a device, 0.9 mV for the pair
XINA1 OD   ZA  TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XINA2 OD   ZA  TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XINB1 GP   ZB  TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XINB2 GP   ZB  TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* load mirror, one mirror unit a side
XLDA1 LA1  OD  VDD  VDD sky130_fd_pr__pfet_01v8     W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDA2 LA2  OD  LA1  VDD sky130_fd_pr__pfet_01v8     W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDA3 OD   OD  LA2  VDD sky130_fd_pr__pfet_01v8     W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDB1 LB1  OD  VDD  VDD sky130_fd_pr__pfet_01v8     W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDB2 LB2  OD  LB1  VDD sky130_fd_pr__pfet_01v8     W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XLDB3 GP   OD  LB2  VDD sky130_fd_pr__pfet_01v8     W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* tail, one NW unit, I/2
XTL1  TAIL NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* power-down clamp on the tail
XCLT  TAIL ENB VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_ota
