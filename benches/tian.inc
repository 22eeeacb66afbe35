* ------------------------------------------------------------------------------
* tian.inc   loop gain and phase margin from Tian's probe
* ------------------------------------------------------------------------------
* The deck places vprb in series from the driving side (gpo) to the loaded
* side (gp) and iprb from ground into gp, both with ac 1 and ac 0.
.control
ac dec 20 1 10meg
let vx1 = v(gp)
let iv1 = i(vprb)
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1 10meg
let vx2 = v(gp)
let iv2 = i(vprb)
let loop = -1 / (1 - 1 / (2 * (ac1.iv1 * vx2 - ac1.vx1 * iv2) + ac1.vx1 + iv2))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0
meas ac phase_deg find loop_deg at=ugf_hz
meas ac dc_gain_db find loop_db at=1
let pm_deg = 180 + phase_deg
print pm_deg ugf_hz dc_gain_db
.endc
