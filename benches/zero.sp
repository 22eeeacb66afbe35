lavref loop zero run
* ------------------------------------------------------------------------------
* zero.sp   ZA and ZB against GP with the loop opened
* ------------------------------------------------------------------------------

* supplies and a static EN high through the driver
vdd  vdd  0 {vdd}
vio  vio  0 {ven}
xdp1 enb1 vio  vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn1 enb1 vio  0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 en   enb1 vio vio sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn2 en   enb1 0   0   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.include benches/split_gp.inc

* loop opened at GP for ac only
* The inductor closes the loop at dc, so the operating point is the real
* one, and the capacitor drives GP alone at every frequency of the run.
lbrk gp   gpo 1e9
cinj gp   drv 1
vdrv drv  0   dc 0 ac 1
xcl  vref 0 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47

.control
* transient fallback off
* A step of 0 turns ngspice's transient operating point off, so an op that
* fails is an error. The checks below also stop a run that converged on the
* zero-current state or on the high state near 2 uA (VREF near 0.9 V).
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

.control
ac dec 20 10 1meg
let hd_deg = 180 / pi * cph((v(za) - v(zb)) / v(gp))
let ha_deg = 180 / pi * cph(v(za) / v(gp))
let hb_deg = 180 / pi * cph(v(zb) / v(gp))
meas ac hd_dc find hd_deg at=10
meas ac hd_1k find hd_deg at=1k
meas ac hd_5k find hd_deg at=5k
meas ac hd_20k find hd_deg at=20k
meas ac hd_100k find hd_deg at=100k
meas ac ha_5k find ha_deg at=5k
meas ac hb_5k find hb_deg at=5k
.endc
.end
