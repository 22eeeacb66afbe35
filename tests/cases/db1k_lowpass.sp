Rejection check, low-pass
* ------------------------------------------------------------------------------
* db1k_lowpass.sp   VDD to VREF through a 10 Hz pole
* ------------------------------------------------------------------------------
* Expected: |H(1 kHz)| = 1 / sqrt(1 + 100^2), so 40.00 dB.
vdd  vdd  0 dc 1.8 ac 1
rpol vdd  vref 1meg
cpol vref 0    15.9155n
.control
ac dec 20 10 1meg
.endc
.include ../../benches/db1k.inc
.end
