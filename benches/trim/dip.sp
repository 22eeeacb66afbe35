lavref_trim supply dip testbench
* ------------------------------------------------------------------------------
* dip.sp   lavref_trim VREF recovery and kick hold after supply dips
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice
.include benches/trim/pins.inc

.param dip=0.3  tdip=700u

* supply with one dip, 1 us edges and 50 us at the bottom
vdd  vdd  0 pwl(0 {vdd} {tdip} {vdd} {tdip + 1u} {dip} {tdip + 51u} {dip} {tdip + 52u} {vdd})
vio  vio  0 {ven}

* EN driver in the ven domain, which stays up through the dip
vin  enin 0 pwl(0 0 20u 0 20.01u {ven})
xdp1 enb1 enin vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 enin 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* macro and its 2 pF load
xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* The start-up's KICK keeps its name in the extracted block, so dip.tcl
* reads how long the kick stays on after the return from the same record.
.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* dip to 0.3 V
save v(vdd) v(vref) v(xdut.xst.kick)
tran 1u 1800u 0 2u
wrdata dip1.dat v(vdd) v(vref) v(xdut.xst.kick)

* dip to 0.6 V
alterparam dip=0.6
reset
save v(vdd) v(vref) v(xdut.xst.kick)
tran 1u 1800u 0 2u
wrdata dip2.dat v(vdd) v(vref) v(xdut.xst.kick)
.endc
.end
