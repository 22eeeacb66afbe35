* ------------------------------------------------------------------------------
* lavref_trim.spice   lavref_trim top cell, blocks and wire loads
* ------------------------------------------------------------------------------
* The instance and net names are those of lavref, so the shared starting
* guess and operating-point checks of the benches reach the same nodes.
*
* Wire loads
*   The capacitors below stand for the routes between the blocks until the
*   top cell is drawn and extracted. A net that lavref also routes takes the
*   route of the drawn lavref macro, its capacitance in the macro's flat
*   extraction less that of the blocks' own extractions on the same net,
*   every coupling counted to ground. lavref_out_trim takes the place of
*   lavref_out and lavref_trim_in sits beside lavref_en, so the routes keep
*   their length.
*
*   The trim nets are new and estimated at 0.1 fF per um. TRIM[3:0] run
*   about 20 um from their pins on the left edge to lavref_trim_in. T[3:0]
*   and TB[3:0] run about 180 um from there, down the left spine and along
*   the lower channel, to lavref_out_trim at the lower right.
*
*   net       macro    blocks   route (fF)
*   GP        160.2    150.7     9.5
*   IA        100.6     94.5     6.1
*   IB        101.0     90.7    10.3
*   ZA         82.0     61.7    20.2
*   ZB        103.5     83.9    19.6
*   NB        287.5    267.7    19.8
*   NW         39.1     24.4    14.7
*   IO1        71.8     41.2    30.6
*   IO2        37.7      6.8    30.9
*   IO3        31.0      7.7    23.4
*   ENI       139.9     67.7    72.2
*   ENB        82.1     20.2    61.9
*   VREF       23.4     14.1     9.3
*   EN          1.8      1.1     0.8

.include lavref_en.spice
.include lavref_trim_in.spice
.include lavref_mirror.spice
.include lavref_bias.spice
.include lavref_ota.spice
.include lavref_out_trim.spice
.include lavref_startup.spice

.subckt lavref_trim VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF

* blocks
XEN   VDD VSS EN ENI ENB                                          lavref_en
XTRIM VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 T0 T1 T2 T3 TB0 TB1 TB2 TB3  lavref_trim_in
XMIR  VDD GP ENI IA IB IO1 IO2 IO3                                lavref_mirror
XBIAS VDD VSS ENB IA IB ZA ZB NB                                  lavref_bias
XOTA  VDD VSS ENB NW ZA ZB GP                                     lavref_ota
XOUT  VDD VSS ENI ENB IO1 IO2 IO3 NW T0 T1 T2 T3 TB0 TB1 TB2 TB3 VREF lavref_out_trim
XST   VDD VSS ENI NB GP ZA ZB NW                                  lavref_startup

* routes of lavref
CWGP  GP    VSS 9.5f
CWIA  IA    VSS 6.1f
CWIB  IB    VSS 10.3f
CWZA  ZA    VSS 20.2f
CWZB  ZB    VSS 19.6f
CWNB  NB    VSS 19.8f
CWNW  NW    VSS 14.7f
CWO1  IO1   VSS 30.6f
CWO2  IO2   VSS 30.9f
CWO3  IO3   VSS 23.4f
CWEI  ENI   VSS 72.2f
CWEB  ENB   VSS 61.9f
CWVR  VREF  VSS 9.3f
CWEN  EN    VSS 0.8f

* trim routes
CWI0  TRIM0 VSS 2f
CWI1  TRIM1 VSS 2f
CWI2  TRIM2 VSS 2f
CWI3  TRIM3 VSS 2f
CWT0  T0    VSS 18f
CWT1  T1    VSS 18f
CWT2  T2    VSS 18f
CWT3  T3    VSS 18f
CWB0  TB0   VSS 18f
CWB1  TB1   VSS 18f
CWB2  TB2   VSS 18f
CWB3  TB3   VSS 18f

.ends lavref_trim
