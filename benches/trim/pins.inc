* ------------------------------------------------------------------------------
* pins.inc   TRIM[3:0] driven from the parameter code
* ------------------------------------------------------------------------------
* Bit i of code sits on TRIM[i] at ven, through the drivers of drivers.inc.
* The deck supplies vio, and code comes from the corner.
.param bit0={code - 2 * floor(code / 2)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}

vtr0 tin0 0 {bit0 * ven}
vtr1 tin1 0 {bit1 * ven}
vtr2 tin2 0 {bit2 * ven}
vtr3 tin3 0 {bit3 * ven}

.include drivers.inc
