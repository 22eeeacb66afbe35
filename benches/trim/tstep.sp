lavref_trim trim step testbench
* ------------------------------------------------------------------------------
* tstep.sp   lavref_trim VREF after code steps 7 to 8 and 8 to 7
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice

* step times
.param tup=300u  tdown=800u

* supplies and a static EN high through the driver
* The run starts from the checked operating point with EN high, so VREF is
* settled at code 7 from the first step whatever the wake-up takes.
vdd  vdd  0 {vdd}
vio  vio  0 {ven}
xdp1 enb1 vio  vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 vio  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trim pins, code 7 to 8 at tup and back to 7 at tdown
* Every bit changes on the same 10 ns edge, so the stack passes through no
* other code on the way. The corner's code is not used here.
vtr0 tin0 0 pwl(0 {ven} {tup} {ven} {tup + 10n} 0 {tdown} 0 {tdown + 10n} {ven})
vtr1 tin1 0 pwl(0 {ven} {tup} {ven} {tup + 10n} 0 {tdown} 0 {tdown + 10n} {ven})
vtr2 tin2 0 pwl(0 {ven} {tup} {ven} {tup + 10n} 0 {tdown} 0 {tdown + 10n} {ven})
vtr3 tin3 0 pwl(0 0 {tup} 0 {tup + 10n} {ven} {tdown} {ven} {tdown + 10n} 0)
.include benches/trim/drivers.inc

* macro and its 2 pF load
xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* iteration limits
* The Schmitt trigger of the start-up needs more Newton iterations than the
* defaults when cold, both for the operating point and between sweep points.
.option itl1=1000 itl2=2000
.include benches/nodeset.inc
.include benches/opcheck.inc

.control
save v(trim3) v(vref)
tran 1u 1300u

* record for tstep.tcl
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tstep.dat v(trim3) v(vref)
.endc
.end
