* ------------------------------------------------------------------------------
* probed.inc   macro wired with probes on GP and mirror leg IA
* ------------------------------------------------------------------------------
* The blocks are wired as in ip/lavref.spice, except that the OTA drives GPO
* and every other gate sits on GP, so a deck can open or probe the loop
* between the two ports. Zero-volt sources measure mirror leg IA
* (v.xdut.vleg) and the current that the start-up takes out of GP
* (v.xdut.vkick), because the device currents of drawn blocks cannot be read
* by name. The deck instantiates it as xdut, so the shared starting guess and
* operating-point check apply.
.subckt lavref_probed VDD VSS EN VREF GP GPO

* blocks
XEN   VDD VSS EN ENI ENB                   lavref_en
XMIR  VDD GP ENI IAM IB IO1 IO2 IO3        lavref_mirror
XBIAS VDD VSS ENB IA IB ZA ZB NB           lavref_bias
XOTA  VDD VSS ENB NW ZA ZB GPO             lavref_ota
XOUT  VDD VSS ENI ENB IO1 IO2 IO3 NW VREF  lavref_out
XST   VDD VSS ENI NB GPS ZA ZB NW          lavref_startup

* probes
VLEG  IAM  IA   0
VKICK GP   GPS  0

.ends lavref_probed
