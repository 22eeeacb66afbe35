Line check, rising
* ------------------------------------------------------------------------------
* dvref_rising.sp   VREF = 0.5 V + 10 mV/V (VDD - 1.8 V)
* ------------------------------------------------------------------------------
* Expected over 1.62 to 1.98 V: 3.6 mV.
vdd  vdd  0 1.8
bref vref 0 v = 0.5 + 0.01 * (v(vdd) - 1.8)
rref vref 0 1meg
.control
dc vdd 1.62 1.98 0.02
.endc
.include ../../benches/dvref.inc
.end
