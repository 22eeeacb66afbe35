lavref_trim repeated wake-up testbench
* ------------------------------------------------------------------------------
* rewake.sp   lavref_trim wake-up after a short EN low
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice
.include benches/trim/pins.inc

* supplies
vdd  vdd  0 {vdd}
vio  vio  0 {ven}

* EN driver in the ven domain
* EN is high for 50 us, low for 20 us and rises again at 90 us, so the
* start-up has to be back at its off levels within the short low.
vin  enin 0 pwl(0 0 20u 0 20.01u {ven} 70u {ven} 70.01u 0 90u 0 90.01u {ven})
xdp1 enb1 enin vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 enin 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* macro and its 2 pF load
xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* The record starts at 85 us, after the first rise and fall, so that
* wake.tcl times the second rise.
.tran 1u 1650u 85u
.control
save v(en) v(vref)
run

* record for wake.tcl
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(en) v(vref)
.endc
.end
