lavref enable testbench
* ------------------------------------------------------------------------------
* enable.sp   EN rise, settled VREF, supply current and wake-up
* ------------------------------------------------------------------------------
.include ip/lavref.spice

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
xdut vdd 0 en vref lavref
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

.tran 1u 1560u
.control
save v(en) v(vref) i(vdd) @m.xdut.xmir.xpa3.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xst.xsg.msky130_fd_pr__nfet_01v8[id]
run

* supply current over the last 100 us
meas tran idd_avg avg i(vdd) from=1460u to=1560u
let idd_na = abs(idd_avg) * 1e9
print idd_na

* peak of leg IA against its final value
let ia = abs(@m.xdut.xmir.xpa3.msky130_fd_pr__pfet_01v8[id])
meas tran ia_final avg ia from=1460u to=1560u
meas tran ia_peak max ia from=20u to=1560u
let ia_peak_ratio = ia_peak / ia_final
print ia_peak_ratio

* what the released start-up still takes out of GP, through its GP switch
meas tran ikick_avg avg @m.xdut.xst.xsg.msky130_fd_pr__nfet_01v8[id] from=1460u to=1560u
let ikick_na = abs(ikick_avg) * 1e9
print ikick_na

* record for wake.tcl
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(en) v(vref)
.endc
.end
