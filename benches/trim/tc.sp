lavref_trim temperature testbench
* ------------------------------------------------------------------------------
* tc.sp   lavref_trim VREF over -40 to 85 C, box method
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice
.include benches/trim/pins.inc

* supplies and a static EN high through the driver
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

.control
dc temp -40 85 5

* record for the trim search and the model
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tc.dat v(vref) i(vdd)
.endc

.include benches/sweepcheck.inc
.include benches/ppm.inc
.end
