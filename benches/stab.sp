lavref loop stability testbench
* ------------------------------------------------------------------------------
* stab.sp   OTA loop gain by Tian's probe at GP
* ------------------------------------------------------------------------------

* supplies and a static EN high through the driver
vdd  vdd  0 {vdd}
vio  vio  0 {ven}
xdp1 enb1 vio  vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 vio  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.include benches/split_gp.inc

* Tian probe, voltage run first, then current run
vprb gp gpo dc 0 ac 1
iprb 0  gp  dc 0 ac 0
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

.control
* transient fallback off
* A step of 0 turns ngspice's transient operating point off, so an op that
* fails is an error. The checks below also stop a run that converged on the
* zero-current state, or on the high state of 3 to 5 uA (VREF near 1 V) that
* the dc solution can find under some mismatch draws.
optran 0 1 1 0 10u 0

* operating point at the corner temperature
op
let vref_op_v  = v(vref)
let idd_op_na  = abs(i(vdd)) * 1e9
let balance_mv = abs(v(za) - v(zb)) * 1e3
print vref_op_v idd_op_na balance_mv
if balance_mv > 2
  echo "Error: operating point not balanced, ZA - ZB over 2 mV"
  quit 1
end
if idd_op_na < 20
  echo "Error: operating point in the zero-current state"
  quit 1
end
if idd_op_na > 1000
  echo "Error: operating point in the high-current state"
  quit 1
end

.endc

.include benches/tian.inc
.end
