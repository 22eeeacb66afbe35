lavref_trim supply rejection testbench
* ------------------------------------------------------------------------------
* psrr.sp   lavref_trim VREF against a small signal on VDD
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice
.include benches/trim/pins.inc

* supplies and a static EN high through the driver
vdd  vdd  0 {vdd} ac 1
vio  vio  0 {ven}
xdp1 enb1 vio  vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 vio  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* iteration limits
* With every block extracted, the cold operating point needs more
* gmin-stepping iterations than the defaults, as tc, line and stab do.
.option itl1=1000 itl2=2000
.include benches/nodeset.inc
.include benches/opcheck.inc

.control
ac dec 20 10 1meg
.endc

.include benches/db1k.inc
.end
