Box-method check, no VREF node
* ------------------------------------------------------------------------------
* ppm_no_vref.sp   the sweep holds no v(vref)
* ------------------------------------------------------------------------------
* Expected: no ppm printed.
bout out 0 v = 0.5 + 1e-4 * (temper - 27)
rout out 0 1meg
.control
dc temp 0 70 5
.endc
.include ../../benches/ppm.inc
.end
