* ------------------------------------------------------------------------------
* lavref.spice   lavref top cell, blocks and wire loads
* ------------------------------------------------------------------------------
* The capacitors below are wire-load estimates of the routes between the
* blocks, about 0.1 fF per um on metal 1 and 2 at the lengths of the floor
* plan. They stay until the top cell is drawn and extracted. The wiring
* inside lavref_bias and lavref_out comes from their extraction.

.subckt lavref VDD VSS EN VREF

* blocks
XEN   VDD VSS EN ENI ENB                   lavref_en
XMIR  VDD GP ENI IA IB IO1 IO2 IO3         lavref_mirror
XBIAS VDD VSS ENB IA IB ZA ZB NB           lavref_bias
XOTA  VDD VSS ENB NW ZA ZB GP              lavref_ota
XOUT  VDD VSS ENI ENB IO1 IO2 IO3 NW VREF  lavref_out
XST   VDD VSS ENI NB GP ZA ZB NW           lavref_startup

* wire loads
CWGP  GP   VSS 30f
CWIA  IA   VSS 15f
CWIB  IB   VSS 15f
CWZA  ZA   VSS 10f
CWZB  ZB   VSS 10f
CWNB  NB   VSS 15f
CWNW  NW   VSS 20f
CWO1  IO1  VSS 15f
CWO2  IO2  VSS 15f
CWO3  IO3  VSS 15f
CWEI  ENI  VSS 25f
CWEB  ENB  VSS 25f
CWVR  VREF VSS 10f

.ends lavref
