Rejection check, gain over one
* ------------------------------------------------------------------------------
* db1k_gain.sp   VREF = 10 x VDD, flat
* ------------------------------------------------------------------------------
* Expected: -20.00 dB, negative because VREF moves more than VDD.
vdd  vdd  0 dc 1.8 ac 1
eamp vref 0 vdd 0 10
.control
ac dec 20 10 1meg
.endc
.include ../../benches/db1k.inc
.end
