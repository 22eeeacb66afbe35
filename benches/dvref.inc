* ------------------------------------------------------------------------------
* dvref.inc   span of VREF over a dc supply sweep
* ------------------------------------------------------------------------------
.control
let dvref_mv = (vecmax(v(vref)) - vecmin(v(vref))) * 1e3
print dvref_mv
.endc
