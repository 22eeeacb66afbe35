* ------------------------------------------------------------------------------
* opcheck.inc   operating point of the macro, checked
* ------------------------------------------------------------------------------
.control
* ngspice cannot switch its transient fallback off. It is cut to 10 ps, so
* a fallback leaves the loop far from balance and the check below stops
* the run with an error instead of judging a state that is not the op.
optran 0 1 1 1e-12 1e-11 0

* operating point at the corner temperature
op
let vref_op_v  = v(vref)
let idd_op_na  = abs(i(vdd)) * 1e9
let balance_mv = abs(v(xdut.za) - v(xdut.zb)) * 1e3
print vref_op_v idd_op_na balance_mv
if balance_mv > 2
  echo "Error: operating point not balanced, ZA - ZB over 2 mV"
  quit 1
end
if idd_op_na < 20
  echo "Error: operating point in the zero-current state"
  quit 1
end
.endc
