lavref_trim high-state escape testbench
* ------------------------------------------------------------------------------
* escape.sp   lavref_trim VREF after a start from the high state
* ------------------------------------------------------------------------------
.include ip/lavref_trim.spice
.include benches/trim/pins.inc

* high = 0: EN rises at 20 us from power-down
* high = 1: EN is high from the start and the run begins in the high state
.param high=0
.param en0={high * ven}  gp0={high ? 0.15 : vdd}  od0={high ? 0.15 : vdd}
+ tail0={high ? 0.15 : 0}  z0={high ? 1.0 : 0}

* supplies
vdd  vdd  0 {vdd}
vio  vio  0 {ven}

* EN driver in the ven domain
vin  enin 0 pwl(0 {en0} 20u {en0} 20.01u {ven})
xdp1 enb1 enin vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 enin 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* macro and its 2 pF load
xdut vdd 0 en trim0 trim1 trim2 trim3 vref lavref_trim
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

* starting state
* The EN run holds the same nodes at their power-down levels, which its
* operating point gives anyway, so both runs share one set of initial
* conditions.
.ic v(xdut.gp)={gp0} v(xdut.xota.od)={od0} v(xdut.xota.tail)={tail0}
+ v(xdut.za)={z0} v(xdut.zb)={z0} v(vref)={z0}

.control
* reference: EN rises at 20 us
save v(vref)
tran 1u 2020u 0 2u
meas tran vref_en avg v(vref) from=1920u to=2020u

* from the high state, EN high throughout
alterparam high=1
reset
save v(vref) v(xdut.gp)
tran 1u 2000u 0 2u
meas tran gp_start find v(xdut.gp) at=1n
meas tran vref_high avg v(vref) from=1900u to=2000u

* A run that did not begin in the high state proves nothing, so it stops.
if tran2.gp_start > 0.2
  echo "Error: the run from the high state starts with GP above 0.2 V"
  quit 1
end

let err_pct = abs(tran2.vref_high - tran1.vref_en) / tran1.vref_en * 100
print err_pct
.endc
.end
