* ------------------------------------------------------------------------------
* ramp_error.inc   VREF after each supply ramp against the EN case
* ------------------------------------------------------------------------------
* Each tran is its own plot, so the deck's measures are named with their
* plot: vref_en from tran1, vref_10u from tran2 and vref_10m from tran3.
.control
let err10u_pct = abs(tran2.vref_10u - tran1.vref_en) / tran1.vref_en * 100
let err10m_pct = abs(tran3.vref_10m - tran1.vref_en) / tran1.vref_en * 100
print err10u_pct err10m_pct
.endc
