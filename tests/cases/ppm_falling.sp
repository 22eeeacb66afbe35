Box-method check, falling line
* ------------------------------------------------------------------------------
* ppm_falling.sp   VREF = 0.5 V - 0.1 mV/C (T - 27 C)
* ------------------------------------------------------------------------------
* Expected over 0 to 70 C: 7 mV / (0.4992 V x 70 C) = 200.32 ppm/C.
bref vref 0 v = 0.5 - 1e-4 * (temper - 27)
rref vref 0 1meg
.control
dc temp 0 70 5
.endc
.include ../../benches/ppm.inc
.end
