Tian probe check, two-pole loop
* ------------------------------------------------------------------------------
* tian_two_pole.sp   loop gain 1000, poles at 1 kHz and 1 MHz
* ------------------------------------------------------------------------------
* Expected: crossover 786.2 kHz, phase margin 51.90 deg. A flipped sign in
* the formula would read 128.1 deg.
eamp a   0 0 gp 1000
rpol a   b   1k
cpol b   0   159.155n
ebuf c   0 b 0 1
rpo2 c   gpo 1k
cpo2 gpo 0   159.155p
vprb gp  gpo dc 0 ac 1
iprb 0   gp  dc 0 ac 0
.include ../../benches/tian.inc
.end
