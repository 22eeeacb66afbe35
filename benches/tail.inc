* ------------------------------------------------------------------------------
* tail.inc   supply current and VREF over the last 100 us
* ------------------------------------------------------------------------------
* The deck defines the vector supply (current into VDD) and v(vref).
.control
let t_end  = time[length(time) - 1]
let t_tail = t_end - 100u
meas tran supply_tail avg supply from=$&t_tail to=$&t_end
meas tran vref_tail avg v(vref) from=$&t_tail to=$&t_end
let idd_na  = abs(supply_tail) * 1e9
let vref_mv = vref_tail * 1e3
print idd_na vref_mv
.endc
