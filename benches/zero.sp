lavref loop zero run
* ------------------------------------------------------------------------------
* zero.sp   ZA and ZB against GP with the loop opened
* ------------------------------------------------------------------------------

* supplies and a static EN high through the driver
vdd  vdd  0 {vdd}
vio  vio  0 {ven}
xdp1 enb1 vio  vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 vio  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.include benches/probed.inc
xdut vdd 0 en vref gp gpo lavref_probed

* loop opened at GP for ac only
* The inductor closes the loop at dc, so the operating point is the real
* one, and the capacitor drives GP alone at every frequency of the run.
lbrk gp   gpo 1e9
cinj gp   drv 1
vdrv drv  0   dc 0 ac 1
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* iteration limits
* At 0 C the Schmitt trigger of the start-up needs more Newton iterations
* than the defaults, both for the operating point and from one sweep point
* to the next.
.option itl1=1000 itl2=2000
.include benches/nodeset.inc
.include benches/opcheck.inc

.control
ac dec 20 10 1meg
let hd_deg = 180 / pi * cph((v(xdut.za) - v(xdut.zb)) / v(gp))
let ha_deg = 180 / pi * cph(v(xdut.za) / v(gp))
let hb_deg = 180 / pi * cph(v(xdut.zb) / v(gp))
meas ac hd_dc find hd_deg at=10
meas ac hd_1k find hd_deg at=1k
meas ac hd_5k find hd_deg at=5k
meas ac hd_20k find hd_deg at=20k
meas ac hd_100k find hd_deg at=100k
meas ac ha_5k find ha_deg at=5k
meas ac hb_5k find hb_deg at=5k
.endc
.end
