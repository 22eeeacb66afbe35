lavref core open-loop run
* ------------------------------------------------------------------------------
* openloop.sp   ZA - ZB of lavref_bias against an ideal branch current
* ------------------------------------------------------------------------------
* A characterisation of the core alone, not a sign-off bench. An ideal source
* sets IA and a current-controlled copy sets IB equal to it, standing in for
* the mirror, and the sweep finds where ZA = ZB at 0, 27 and 70 C.
vdd  vdd  0 {vdd}
venb enb  0 0
ia   0    iap 15n
vsa  iap  ia  0
fb   0    ib  vsa 1
xdut vdd 0 enb ia ib za zb nb lavref_bias
.option itl1=1000 itl2=2000

.control
set temp = 0
dc ia 2n 60n 0.25n
let gap = v(za) - v(zb)
meas dc i_0c when gap=0
set temp = 27
dc ia 2n 60n 0.25n
let gap = v(za) - v(zb)
meas dc i_27c when gap=0
set temp = 70
dc ia 2n 60n 0.25n
let gap = v(za) - v(zb)
meas dc i_70c when gap=0
let i_0c_na  = dc1.i_0c * 1e9
let i_27c_na = dc2.i_27c * 1e9
let i_70c_na = dc3.i_70c * 1e9
print i_0c_na i_27c_na i_70c_na
.endc
.end
