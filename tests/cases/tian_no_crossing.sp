Tian probe check, loop gain under one
* ------------------------------------------------------------------------------
* tian_no_crossing.sp   loop gain 0.5, no crossover
* ------------------------------------------------------------------------------
* Expected: no phase margin printed, because the gain never reaches 0 dB.
eamp a   0 0 gp 0.5
rpol a   gpo 1k
cpol gpo 0   159.155n
vprb gp  gpo dc 0 ac 1
iprb 0   gp  dc 0 ac 0
.include ../../benches/tian.inc
.end
