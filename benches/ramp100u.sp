lavref 100 us supply ramp run
* ------------------------------------------------------------------------------
* ramp100u.sp   VREF and kick peak after a 100 us supply ramp
* ------------------------------------------------------------------------------
.include benches/probed.inc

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
xdut vdd 0 en vref gp gp lavref_probed
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

.control
save v(vref) i(v.xdut.vleg)

* reference: supply up, then EN rises
tran 1u 1560u 0 2u
meas tran vref_en avg v(vref) from=1460u to=1560u

* 100 us ramp with EN high from the start
alterparam ramp=100u
alterparam enrise=1n
reset
save v(vref) i(v.xdut.vleg)
tran 1u 1600u 0 2u
meas tran vref_100u avg v(vref) from=1500u to=1600u
let ia = abs(i(v.xdut.vleg))
meas tran ia_end avg ia from=1500u to=1600u
meas tran ia_top max ia from=0 to=1600u
let ramp_peak_ratio = ia_top / ia_end
let err100u_pct = abs(tran2.vref_100u - tran1.vref_en) / tran1.vref_en * 100
print err100u_pct ramp_peak_ratio
.endc
.end
