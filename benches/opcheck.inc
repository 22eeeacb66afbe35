* ------------------------------------------------------------------------------
* opcheck.inc   operating point of the macro, checked
* ------------------------------------------------------------------------------
.control
* transient fallback off
* A step of 0 turns ngspice's transient operating point off, so an op that
* fails is an error. The checks below also stop a run that converged on the
* zero-current state, or on the high state of 3 to 5 uA (VREF near 1 V) that
* the dc solution can find under some mismatch draws.
optran 0 1 1 0 10u 0

* operating point at the corner temperature
op
let vref_op_v  = v(vref)
let idd_op_na  = abs(i(vdd)) * 1e9
let balance_mv = abs(v(xdut.za) - v(xdut.zb)) * 1e3
print vref_op_v idd_op_na balance_mv

* A balanced loop sits at the OTA's offset, whose sigma is about 1 mV under
* mismatch, and every unbalanced point met so far read 79 mV or more, so the
* bound is 10 mV.
if balance_mv > 10
  echo "Error: operating point not balanced, ZA - ZB over 10 mV"
  quit 1
end
if idd_op_na < 20
  echo "Error: operating point in the zero-current state"
  quit 1
end
if idd_op_na > 1000
  echo "Error: operating point in the high-current state"
  quit 1
end
.endc
