* ------------------------------------------------------------------------------
* nodeset.inc   starting guess for the macro's operating point
* ------------------------------------------------------------------------------
* Newton starts from the enabled state (tt, 27 C values), away from the
* zero-current and high states.
.nodeset v(xdut.ia)=0.98 v(xdut.ib)=0.92 v(xdut.xbias.va)=0.62
+ v(xdut.nb)=0.52 v(xdut.za)=0.57 v(xdut.zb)=0.57 v(xdut.nw)=0.29
+ v(xdut.io1)=0.56 v(xdut.io3)=0.29 v(vref)=0.51 v(xdut.xout.b)=0.18
+ v(xdut.xota.od)=0.74 v(xdut.xota.tail)=0.26
+ v(xdut.xst.kick)=0 v(xdut.xst.sense)=0 v(xdut.xst.live)={vdd}
+ v(xdut.xst.kickb)={vdd} v(xdut.xst.sp)={vdd}
+ v(xdut.xst.diode)={vdd} v(xdut.xst.cg)=0 v(xdut.xst.c15)={vdd}
