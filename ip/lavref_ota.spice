* ------------------------------------------------------------------------------
* lavref_ota.spice   five-transistor OTA holding ZA equal to ZB
* ------------------------------------------------------------------------------
* GP rises when ZA rises above ZB, which lowers the loop current.
* The input pair is nfet_01v8_lvt in weak inversion, so its range reaches down
* to ZA near 0.5 V (ff, 70 C) with the tail still above 0.1 V. The load
* units equal the mirror units and carry I/2 each, so the load diode sits at
* the level GP needs and the systematic offset is near zero.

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

* tail, twice the NW diode, I
XTL1  TAIL NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XTL2  TAIL NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* power-down clamp on the tail
XCLT  TAIL ENB VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_ota
