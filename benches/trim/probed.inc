* ------------------------------------------------------------------------------
* probed.inc   lavref_trim wired with probes on GP and leg IA
* ------------------------------------------------------------------------------
* The blocks are wired as in ip/lavref_trim.spice, with the same wire loads,
* except that the OTA drives GPO and every other gate sits on GP, so a deck
* can open or probe the loop between the two ports. Zero-volt sources
* measure mirror leg IA (v.xdut.vleg) and the current that the start-up takes
* out of GP (v.xdut.vkick). The deck instantiates it as xdut, so the shared
* starting guess and operating-point check apply.
.subckt lavref_trim_probed VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF GP GPO

* blocks
XEN   VDD VSS EN ENI ENB                                          lavref_en
XTRIM VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 T0 T1 T2 T3 TB0 TB1 TB2 TB3  lavref_trim_in
XMIR  VDD GP ENI IAM IB IO1 IO2 IO3                               lavref_mirror
XBIAS VDD VSS ENB IA IB ZA ZB NB                                  lavref_bias
XOTA  VDD VSS ENB NW ZA ZB GPO                                    lavref_ota
XOUT  VDD VSS ENI ENB IO1 IO2 IO3 NW T0 T1 T2 T3 TB0 TB1 TB2 TB3 VREF lavref_out_trim
XST   VDD VSS ENI NB GPS ZA ZB NW                                 lavref_startup

* probes
VLEG  IAM  IA   0
VKICK GP   GPS  0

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

.ends lavref_trim_probed
