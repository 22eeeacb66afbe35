* ------------------------------------------------------------------------------
* lavref_out.spice   output stack VREF = VGS10 - VGS9 + VGS11
* ------------------------------------------------------------------------------
* Stack
*   M10 (nfet_01v8_lvt, one M3-type string, W/L 1/190) is a diode fed by IO1
*   and runs at an inversion coefficient near 2. M9 (nfet_01v8, weak
*   inversion) follows the gate of M10 down to node B. M11 (nfet_01v8_lvt,
*   weak inversion) is a diode from VREF to B fed by IO2, so
*     VREF = VGS10 - VGS9 + VGS11
*
* Intercept
*   With tnom 30 C and tempmod 0 the cards give VTH(T) = vth0 + kt1 (T/Tnom - 1)
*   near zero bias, so each threshold extrapolates to vth0 - kt1 at 0 K.
*     M10, lvt bin W 0.42-1, L 8-20   vth0 0.423  kt1 -0.258   0.681 V
*     M11, lvt bin W 7-1010, L 4-8    vth0 0.418  kt1 -0.254   0.672 V
*     M9,  01v8 bin W 7-1010, L 1-2   vth0 0.508  kt1 -0.374   0.882 V
*   VTH10 + VTH11 - VTH9 extrapolates to 0.47 V, and every other term
*   (the overdrive of M10 and the two weak-inversion logarithms) is near
*   PTAT, so at zero slope VREF sits close to 0.47 V plus the curvature.
*   M9 and M11 share source B at 0.2 V with their bodies on VSS. The body
*   coefficients differ (k1 0.52 against 0.47), so VTH11 - VTH9 carries a
*   residue of about -(0.05) (sqrt(phi + VB) - sqrt(phi)), near -4 mV, which
*   moves with VB and stays inside the trim of the M11 ratio below.
*
* Slope
*   The sum of kt1 terms is -0.138 V over Tnom, -0.45 mV/K. The overdrive of
*   M10 and n UT ln of the M11 to M9 current densities supply the rising
*   slope, and the M11 unit count sets it.
*
* Node B and the sinks
*   Node B sits at VGS10 - VGS9, near 0.2 V, too low for a copy of NB, so its
*   sink is three weak-inversion units mirrored from the NW diode (IO3 = I/2),
*   which carry 1.5 I. M11 takes IO2 = I, so M9 carries I/2.

.subckt lavref_out VDD VSS ENI ENB IO1 IO2 IO3 NW VREF

* M10, one string, diode on IO1
XM10A IO1  IO1 T1   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10B T1   IO1 T2   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10C T2   IO1 T3   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10D T3   IO1 VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M9, follower to node B
* W/L 5 keeps it in weak inversion at I/2 at every corner
XM9   D9   IO1 B    VSS sky130_fd_pr__nfet_01v8     W=7.5 L=1.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* M11, 2 units, diode from VREF to B
XM11A VREF VREF B    VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM11B VREF VREF B    VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* node B sink, 3 units from NW
XSB1  B    NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XSB2  B    NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XSB3  B    NW  VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* NW diode, 1 unit on IO3
XNW   IO3  IO3 VSS  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XNWL  IO3  ENI NW   VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* IO2 feed switch
* Carries only IO2, so its drop is microvolts, and it lets the clamp below
* hold VREF at VSS while EN is low.
XSWO  IO2  ENI VREF VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M9 drain switch
XSW9  D9   ENB VDD  VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps
XCLV  VREF ENB VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLN  NW   ENB VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLM  IO1  ENB VSS  VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_out
