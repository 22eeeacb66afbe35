* ------------------------------------------------------------------------------
* ppm.inc   box-method temperature coefficient of VREF
* ------------------------------------------------------------------------------
* Reads v(vref) of the current dc temp sweep. The span is the sweep's own.
.control
let sweep_c = "temp-sweep"
let span_c  = vecmax(sweep_c) - vecmin(sweep_c)
let vmax    = vecmax(v(vref))
let vmin    = vecmin(v(vref))
let vmean   = mean(v(vref))
let ppm     = (vmax - vmin) / (vmean * span_c) * 1e6
print ppm vmax vmin
.endc
