* ------------------------------------------------------------------------------
* lavref_mirror.spice   pfet current mirror and its power-down pull-up
* ------------------------------------------------------------------------------
* One unit is three pfet_01v8 of W 1.5 um and L 20 um in series (W/L 1/40),
* which carries I/2 in moderate to strong inversion. Each leg is whole units,
* so every leg sees the same bin and the same drain stack. The kit's mismatch
* constant of 5.9 mV um gives 0.6 mV per 90 um2 unit, so a leg pair of two
* units each is about 0.6 mV apart, or 0.5% of current at gm/I near 8/V.

.subckt lavref_mirror VDD GP ENI IA IB IO1 IO2 IO3

* leg IA, I (2 units)
XPA1  PA1  GP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA2  PA2  GP PA1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA3  IA   GP PA2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA4  PA4  GP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA5  PA5  GP PA4 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPA6  IA   GP PA5 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* leg IB, I (2 units)
XPB1  PB1  GP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB2  PB2  GP PB1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB3  IB   GP PB2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB4  PB4  GP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB5  PB5  GP PB4 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPB6  IB   GP PB5 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* leg IO1 into M10, I/2 (1 unit)
XPC1  PC1  GP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPC2  PC2  GP PC1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPC3  IO1  GP PC2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* leg IO2 into M11, I (2 units)
XPD1  PD1  GP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPD2  PD2  GP PD1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPD3  IO2  GP PD2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPD4  PD4  GP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPD5  PD5  GP PD4 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPD6  IO2  GP PD5 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* leg IO3 into the NW diode, I/2 (1 unit)
XPE1  PE1  GP VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPE2  PE2  GP PE1 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPE3  IO3  GP PE2 VDD sky130_fd_pr__pfet_01v8 W=1.5 L=20 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* power-down pull-up
* Holds every mirror gate at VDD while ENI is low, so no leg conducts.
XPOFF GP   ENI VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_mirror
