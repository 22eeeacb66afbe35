Enable figures check, known waveforms
* ------------------------------------------------------------------------------
* figures_known.sp   supply, VREF, leg and residue with known tails
* ------------------------------------------------------------------------------
* EN rises at 100 us. The supply draws 150 nA at the end, the leg peaks at
* twice its final value after EN and at five times before it, the residue
* ends at -0.05 nA, and VREF settles at 0.5 V after an overshoot.
* Expected: idd_na 150, vref_mv 500, ia_peak_ratio 2.0, ikick_na 0.05.
ven  en   0 pwl(0 0 100u 0 100.01u 1.8)
vdd  vdd  0 1.8
iload vdd 0 pwl(0 0 100u 0 110u 300n 400u 150n)
vleg  leg 0 pwl(0 0 40u 0 50u 50 60u 0 100u 0 150u 20 400u 10)
vres  res 0 pwl(0 0 100u 2 400u -0.05e-9)
vout  vref 0 pwl(0 0 100u 0 300u 0.6 500u 0.5)
.tran 1u 2m
.control
run
let supply  = -i(vdd)
let leg     = v(leg)
let residue = v(res)
.endc
.include ../../benches/figures.inc
.end
