* ------------------------------------------------------------------------------
* figures.inc   supply, kick peak and start-up residue after EN
* ------------------------------------------------------------------------------
* The deck defines the vectors supply (current into VDD), leg (one mirror
* leg) and residue (what the start-up takes out of GP), v(en) and v(vref).
.include tail.inc

.control
let en_half = vecmax(v(en)) / 2
meas tran t_en when v(en)=$&en_half rise=1

* means over the last 100 us
meas tran leg_tail avg leg from=$&t_tail to=$&t_end
meas tran residue_tail avg residue from=$&t_tail to=$&t_end
let ikick_na = abs(residue_tail) * 1e9

* Peak of the leg from 1 us after the EN edge. The probe also carries the
* charge of the drawn mirror's wiring, a spike of a few ns at the edge that no
* device current makes, while the kick takes microseconds to pull GP down.
let t_kick = t_en + 1u
meas tran leg_peak max leg from=$&t_kick to=$&t_end
let ia_peak_ratio = leg_peak / leg_tail

print ia_peak_ratio ikick_na
.endc
