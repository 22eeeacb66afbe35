* ------------------------------------------------------------------------------
* lavref_out.spice   output stack VREF = VGS10 - VGS9 + VGS11
* ------------------------------------------------------------------------------
* Stack
*   M10 (nfet_01v8_lvt, one string of four, W/L 1/190) is a diode on IO1 (I/2)
*   in moderate inversion, about 0.12 V over threshold at tt. M9 (nfet_01v8,
*   weak inversion) follows the gate of M10 down to node B. M11
*   (nfet_01v8_lvt, weak inversion) is a diode from VREF to B fed by IO2 (I).
*     VREF = VGS10 - VGS9 + VGS11
*
* Intercept
*   With tnom 30 C and tempmod 0 the cards give VTH(T) = vth0 + kt1 (T/Tnom - 1)
*   near zero bias, so each threshold extrapolates to vth0 - kt1 at 0 K.
*     M10, lvt   bin W 0.42-1, L 8-20   vth0 0.423   kt1 -0.258   0.681 V
*     M11, lvt   bin W 7-1010, L 1-2    vth0 0.428   kt1 -0.251   0.679 V
*     M9,  01v8  bin W 7-1010, L 1-2    vth0 0.508   kt1 -0.374   0.882 V
*   VTH10 + VTH11 - VTH9 extrapolates to 0.478 V. The mobility exponents are
*   not equal (ute -1.18 in the saturated core strings that set I, -1.32 for
*   M11, -2.52 for M9), so both logarithms carry a T ln T term beside the PTAT
*   one. That term lifts VREF at zero slope about 30 mV over the intercept, to
*   0.507 V at tt, and leaves a bow of about 1.1 mV over 0 to 70 C. M11 is
*   drawn in the L 1-2 bin because the L 4-8 bin (intercept 0.672 V) puts the
*   flat VREF near 0.474 V.
*
*   M9 and M11 share source B (0.16 to 0.21 V at tt) with their bodies on VSS.
*   Their body coefficients differ (k1 0.517 and 0.429), so VTH11 - VTH9
*   carries a residue of -0.088 (sqrt(phi + VB) - sqrt(phi)), -7 to -10 mV. It
*   falls by about 40 uV/K as VB rises and is taken up by the slope trim below.
*
* Slope
*   The kt1 terms sum to -0.135 V over Tnom, -0.45 mV/K. At tt the three gate
*   voltages move by -0.24 (VGS10), -1.07 (VGS9) and -0.83 mV/K (VGS11), so
*   the logarithm of M9 carries most of the rise. M9 runs at gm/ID 27 /V
*   (n 1.43) and M11 at 29 /V (n 1.32). A change of either current density by
*   a ratio r moves the slope by n (k/q) ln r, about 0.12 mV/K per e-fold, and
*   VREF by T times that. Three M9 devices and two M11 strings put the flat
*   point near 35 C, so the box figure is set by the bow alone.
*
* Node B and the sinks
*   Node B is too low for a copy of NB, so its sink is four weak-inversion
*   units mirrored from the NW diode (IO3 = I/2). It takes 2 I, of which M11
*   carries IO2 = I and M9 the other I. A ratio error e in the sink moves the
*   current of M9 by 2 e, and this is the largest mismatch term of the stage.
*   With three units M9 would carry I/2 with a gain of 3 on e. The NW diode
*   keeps the unit size of the OTA tail (W 7.5, L 5) because it biases the tail
*   as well.

.subckt lavref_out VDD VSS ENI ENB IO1 IO2 IO3 NW VREF

* ------------------------------------------------------------------------------
* Stack
* ------------------------------------------------------------------------------

* M10, one string, diode on IO1
* W/L 1/190 keeps it in moderate inversion at I/2
XM10A IO1  IO1 T1   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM10B T1   IO1 T2   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM10C T2   IO1 T3   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XM10D T3   IO1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* M9, 3 devices, follower to node B
* The count sets the density of M9, which trims the slope
XM9A  D9   IO1 B    VSS sky130_fd_pr__nfet_01v8     W=7.5  L=1.5 nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9B  D9   IO1 B    VSS sky130_fd_pr__nfet_01v8     W=7.5  L=1.5 nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9C  D9   IO1 B    VSS sky130_fd_pr__nfet_01v8     W=7.5  L=1.5 nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58

* M11, 2 strings of 2, diode from VREF to B
* The strings keep the L 1-2 bin and give 45 um2 of area
XM11A VREF VREF U1   VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=1.5 nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM11B U1   VREF B    VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=1.5 nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM11C VREF VREF U2   VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=1.5 nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM11D U2   VREF B    VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=1.5 nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58

* ------------------------------------------------------------------------------
* Node B sink and NW bias
* ------------------------------------------------------------------------------

* node B sink, 4 units from NW
XSB1  B    NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=5   nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XSB2  B    NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=5   nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XSB3  B    NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=5   nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XSB4  B    NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=5   nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58

* NW diode, 1 unit on IO3
XNW   IO3  IO3 VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5  L=5   nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XNWL  IO3  ENI NW   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Switches and power-down clamps
* ------------------------------------------------------------------------------

* IO2 feed switch
* Carries only IO2, so its drop is microvolts, and it lets the clamp below
* hold VREF at VSS while EN is low.
XSWO  IO2  ENI VREF VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* M9 drain switch
XSW9  D9   ENB VDD  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* power-down clamps
XCLV  VREF ENB VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCLN  NW   ENB VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCLM  IO1  ENB VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

.ends lavref_out
