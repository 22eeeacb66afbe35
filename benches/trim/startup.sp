lavref_trim supply ramp testbench
* ------------------------------------------------------------------------------
* startup.sp   lavref_trim VREF after 10 us and 10 ms supply ramps
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice
.include benches/trim/pins.inc

.param ramp=1u  enrise=50u

* supplies ramp together, the ven domain with the macro
vdd  vdd  0 pwl(0 0 {ramp} {vdd})
vio  vio  0 pwl(0 0 {ramp} {ven})

* EN driver in the ven domain
vin  enin 0 pwl(0 0 {enrise} 0 {enrise + 10n} {ven})
xdp1 enb1 enin vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 enin 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* macro and its 2 pF load
xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

.control
save v(vref)

* reference: supply up, then EN rises
tran 1u 1560u 0 2u
meas tran vref_en avg v(vref) from=1460u to=1560u

* 10 us ramp with EN high from the start
* Each ramp sets its own maximum step to bound the run time.
alterparam ramp=10u
alterparam enrise=1n
reset
save v(vref)
tran 1u 1510u 0 2u
meas tran vref_10u avg v(vref) from=1410u to=1510u

* 10 ms ramp with EN high from the start
alterparam ramp=10m
reset
save v(vref)
tran 5u 11.5m 0 5u
meas tran vref_10m avg v(vref) from=11.4m to=11.5m

.endc

.include benches/ramp_error.inc
.end
