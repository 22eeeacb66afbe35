* ------------------------------------------------------------------------------
* sweepcheck.inc   every point of a dc sweep checked
* ------------------------------------------------------------------------------
.control
let balance = abs(v(xdut.za) - v(xdut.zb))
if vecmax(balance) > 10m
  echo "Error: a sweep point is not balanced, ZA - ZB over 10 mV"
  quit 1
end
if vecmin(abs(i(vdd))) < 20n
  echo "Error: a sweep point is in the zero-current state"
  quit 1
end
if vecmax(abs(i(vdd))) > 1u
  echo "Error: a sweep point is in the high-current state"
  quit 1
end
.endc
