lavref_trim line testbench
* ------------------------------------------------------------------------------
* line.sp   lavref_trim VREF over VDD 1.62 to 1.98 V
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice
.include benches/trim/pins.inc

* supplies and a static EN high through the driver
* The ven domain stays at its own level while VDD sweeps, so the EN and TRIM
* pins sit up to 0.36 V under VDD at the top of the sweep.
vdd  vdd  0 {vdd}
vio  vio  0 {ven}
xdp1 enb1 vio  vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 vio  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* iteration limits
* The Schmitt trigger of the start-up needs more Newton iterations than the
* defaults when cold, both for the operating point and between sweep points.
.option itl1=1000 itl2=2000
.include benches/nodeset.inc
.include benches/opcheck.inc

* The sweep runs down from 1.98 V. Its first point is a fresh operating
* point from the shared starting guess, which holds the start-up's nodes at
* the corner's supply, and at ff and -40 C that point found no solution at
* 1.62 V.
.control
dc vdd 1.98 1.62 -0.02

* record for the model
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata line.dat v(vref) i(vdd)
.endc

.include benches/sweepcheck.inc
.include benches/dvref.inc
.end
