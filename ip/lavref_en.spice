* ------------------------------------------------------------------------------
* lavref_en.spice   enable restored to the VDD rail
* ------------------------------------------------------------------------------
* EN may sit 0.36 V under VDD (ven 1.62 V at VDD 1.98 V). The first pfet then
* sees VSG 0.36 V, far under its 1.0 V threshold, so ENB is not pulled half way.
* ENI and ENB swing rail to rail and are the only nets that drive switches.

.subckt lavref_en VDD VSS EN ENI ENB

* input inverter
* L 1 um keeps shoot-through on a slow EN edge to a few uA for a few ns
XMP1 ENB EN  VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 ENB EN  VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* restoring inverter
XMP2 ENI ENB VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_en
