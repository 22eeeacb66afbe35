Enable figures check, no EN edge
* ------------------------------------------------------------------------------
* figures_no_edge.sp   EN never rises
* ------------------------------------------------------------------------------
* Expected: no ia_peak_ratio printed.
ven  en   0 0
vdd  vdd  0 1.8
iload vdd 0 150n
vleg  leg 0 pwl(0 0 150u 20 400u 10)
vres  res 0 0
.tran 1u 2m
.control
run
let supply  = -i(vdd)
let leg     = v(leg)
let residue = v(res)
.endc
.include ../../benches/figures.inc
.end
