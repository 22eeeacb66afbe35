lavref_trim enable testbench
* ------------------------------------------------------------------------------
* enable.sp   EN rise of lavref_trim at the corner code
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice
.include benches/trim/pins.inc

* supplies
vdd  vdd  0 {vdd}
vio  vio  0 {ven}

* EN driver in the ven domain
* A 1.8 V logic output (two kit inverters) drives EN, so the edge and the
* source impedance are those of a real gate.
vin  enin 0 pwl(0 0 20u 0 20.01u {ven})
xdp1 enb1 enin vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 enin 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* macro and its 2 pF load
xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* Gear integration, because the trapezoidal rule rings on i(vdd) by about
* 1 uA from step to step and a mean over a short tail can read nA from it.
.option method=gear
.tran 1u 1560u
.control
save v(en) v(vref) i(vdd)
run

* input of tail.inc
let supply = -i(vdd)

* record for wake.tcl and the model bench
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(en) v(vref) i(vdd)
.endc

.include benches/tail.inc
.end
