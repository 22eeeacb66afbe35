* ------------------------------------------------------------------------------
* lavref.spice   lavref top cell, wiring of the six blocks
* ------------------------------------------------------------------------------
* The routes between the blocks come from the extraction of the drawn macro
* (layout/lavref.tcl), so this netlist carries no estimated wire loads.

.include lavref_en.spice
.include lavref_mirror.spice
.include lavref_bias.spice
.include lavref_ota.spice
.include lavref_out.spice
.include lavref_startup.spice

.subckt lavref VDD VSS EN VREF

* blocks
XEN   VDD VSS EN ENI ENB                   lavref_en
XMIR  VDD GP ENI IA IB IO1 IO2 IO3         lavref_mirror
XBIAS VDD VSS ENB IA IB ZA ZB NB           lavref_bias
XOTA  VDD VSS ENB NW ZA ZB GP              lavref_ota
XOUT  VDD VSS ENI ENB IO1 IO2 IO3 NW VREF  lavref_out
XST   VDD VSS ENI NB GP ZA ZB NW           lavref_startup

.ends lavref
