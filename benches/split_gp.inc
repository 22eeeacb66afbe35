* ------------------------------------------------------------------------------
* split_gp.inc   macro wired with GP split at the OTA output
* ------------------------------------------------------------------------------
* The blocks are wired as in ip/lavref.spice, except that the OTA drives gpo
* and every other gate sits on gp, so a deck can open or probe the loop there.
* blocks
xen   vdd 0 en eni enb                    lavref_en
xmir  vdd gp eni ia ib io1 io2 io3        lavref_mirror
xbias vdd 0 enb ia ib za zb nb            lavref_bias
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

