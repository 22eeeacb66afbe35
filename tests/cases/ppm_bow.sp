Box-method check, bow
* ------------------------------------------------------------------------------
* ppm_bow.sp   VREF = 0.5 V + 1 uV/C2 (T - 35 C)^2
* ------------------------------------------------------------------------------
* Expected over 0 to 70 C in 5 C steps: 1.225 mV / (0.5004667 V x 70 C)
* = 34.967 ppm/C, with the maximum at both ends and the minimum inside.
bref vref 0 v = 0.5 + 1e-6 * (temper - 35) * (temper - 35)
rref vref 0 1meg
.control
dc temp 0 70 5
.endc
.include ../../benches/ppm.inc
.end
