Line check, falling
* ------------------------------------------------------------------------------
* dvref_falling.sp   VREF = 0.5 V - 20 mV/V (VDD - 1.8 V)
* ------------------------------------------------------------------------------
* Expected over 1.62 to 1.98 V: 7.2 mV.
vdd  vdd  0 1.8
bref vref 0 v = 0.5 - 0.02 * (v(vdd) - 1.8)
rref vref 0 1meg
.control
dc vdd 1.62 1.98 0.02
.endc
.include ../../benches/dvref.inc
.end
