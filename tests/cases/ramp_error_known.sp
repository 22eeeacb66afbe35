Ramp error check, known levels
* ------------------------------------------------------------------------------
* ramp_error_known.sp   three runs settling at 0.5, 0.5025 and 0.49 V
* ------------------------------------------------------------------------------
* Expected: err10u_pct 0.5 and err10m_pct 2.0.
.param level=0.5
vref vref 0 pwl(0 0 10u {level})
.control
tran 1u 200u
meas tran vref_en avg v(vref) from=100u to=200u
alterparam level=0.5025
reset
tran 1u 200u
meas tran vref_10u avg v(vref) from=100u to=200u
alterparam level=0.49
reset
tran 1u 200u
meas tran vref_10m avg v(vref) from=100u to=200u
.endc
.include ../../benches/ramp_error.inc
.end
