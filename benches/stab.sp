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

* macro wired as in lavref.spice, with the probe between OTA output and GP
xen   vdd 0 en eni enb                    lavref_en
xmir  vdd gp eni ia ib io1 io2 io3        lavref_mirror
xbias vdd 0 eni enb ia ib za zb nb        lavref_bias
xota  vdd 0 enb nw za zb gpo              lavref_ota
xout  vdd 0 eni enb io1 io2 io3 nw vref   lavref_out
xst   vdd 0 eni nb gp                     lavref_startup
cwgp  gp   0 30f
cwia  ia   0 15f
cwib  ib   0 15f
cwza  za   0 10f
cwzb  zb   0 10f
cwnb  nb   0 15f
cwnw  nw   0 20f
cwo1  io1  0 15f
cwo2  io2  0 15f
cwo3  io3  0 15f
cwei  eni  0 25f
cweb  enb  0 25f
cwvr  vref 0 10f

* starting guess and iteration limits, as benches/nodeset.inc without the
* instance prefix
.option itl1=1000 itl2=2000
.nodeset v(gp)=0.74 v(ia)=0.98 v(ib)=0.92 v(xbias.va)=0.62
+ v(nb)=0.52 v(za)=0.57 v(zb)=0.57 v(nw)=0.29
+ v(io1)=0.56 v(io3)=0.29 v(vref)=0.51 v(xout.b)=0.18
+ v(xota.od)=0.74 v(xota.tail)=0.26
+ v(xst.kick)=0 v(xst.sense)=0 v(xst.live)={vdd}
+ v(xst.kickb)={vdd} v(xst.sp)={vdd}

* Tian probe, voltage run first, then current run
vprb gp gpo dc 0 ac 1
iprb 0  gp  dc 0 ac 0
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

.include benches/tian.inc
.end
