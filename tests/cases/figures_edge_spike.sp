Enable figures check, charge spike at the EN edge
* ------------------------------------------------------------------------------
* figures_edge_spike.sp   leg with a wiring spike at the EN edge
* ------------------------------------------------------------------------------
* As figures_known.sp, with a 6 ns spike of 40 times the final leg current
* just after EN rises, as the drawn mirror's wiring carries it. The spike
* must not count as the kick's peak.
* Expected: ia_peak_ratio 2.0.
ven  en   0 pwl(0 0 100u 0 100.01u 1.8)
vdd  vdd  0 1.8
iload vdd 0 pwl(0 0 100u 0 110u 300n 400u 150n)
vleg  leg 0 pwl(0 0 40u 0 50u 50 60u 0 100u 0 100.012u 0 100.015u 400 100.018u 0 150u 20 400u 10)
vres  res 0 pwl(0 0 100u 2 400u -0.05e-9)
vout  vref 0 pwl(0 0 100u 0 300u 0.6 500u 0.5)
.tran 1n 2m
.control
run
let supply  = -i(vdd)
let leg     = v(leg)
let residue = v(res)
.endc
.include ../../benches/figures.inc
.end
