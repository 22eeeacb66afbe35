* ------------------------------------------------------------------------------
* db1k.inc   supply rejection of VREF at 1 kHz
* ------------------------------------------------------------------------------
* Reads the current ac run, with the small signal on v(vdd).
.control
let gain = abs(v(vref)) / abs(v(vdd))
meas ac gain_1k find gain at=1k
let db_1k = -20 * log10(gain_1k)
print db_1k
.endc
