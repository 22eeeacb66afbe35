Tian probe check, one-pole loop
* ------------------------------------------------------------------------------
* tian_one_pole.sp   loop gain 1000, pole at 1 kHz
* ------------------------------------------------------------------------------
* Expected: crossover 1.000 MHz, phase margin 90.06 deg.
eamp a   0 0 gp 1000
rpol a   gpo 1k
cpol gpo 0   159.155n
vprb gp  gpo dc 0 ac 1
iprb 0   gp  dc 0 ac 0
.include ../../benches/tian.inc
.end
