* ------------------------------------------------------------------------------
* lavref_bias.spice   self-biased current generator, M1 to M6
* ------------------------------------------------------------------------------
* Loop
*   ZA = VGS3 + VGS1 - VGS2 and ZB = VGS6 + VGS4 - VGS5, and lavref_ota
*   holds ZA = ZB by moving the mirror gate GP.
*
* Subthreshold pairs with their body terms
*   M1, M2, M4 and M5 are units of one bin in weak inversion with the body
*   on VSS. Referred to the body, I = Is exp((VG - VT0)/(n UT)) exp(-VS/UT).
*   M1 and M2 share their gate QA, so n drops out and
*     ZA - VGS3 = UT ln((I1/K1) / (I2/K2))
*   and likewise ZB - VGS6 = UT ln((I4/K4) / (I5/K5)). The sources of M1
*   (VGS3) and M4 (VGS6) sit at other levels than ZA = ZB, but the body
*   effect is already inside the body-referred form, so it leaves no residue
*   beyond the shift of n with VS (second order).
*   With every current equal to I, ZA = ZB gives
*     VGS3 - VGS6 = UT ln(K1 K5 / (K2 K4)) = UT ln 49 = 101 mV at 27 C.
*
* Saturated pair
*   M3 and M6 are strings of four W 0.42 um, L 20 um units (W/L 1/190),
*   with M6 four strings in parallel, so K6/K3 = 4 at equal unit length
*   (the time constants of VA and NB follow below). In strong inversion
*     VGS3 - VGS6 = sqrt(2 I / (uCox K3)) (1 - 1/2)
*   and with the subthreshold term
*     I = 2 uCox K3 (UT ln 49)^2 = alpha uCox UT^2
*   The lvt specific current is about 0.45 uA per square, so at 18 nA M3
*   runs at an inversion coefficient near 4. The moderate-inversion
*   correction lowers I from the square-law figure. The open-loop crossing
*   of ZA - ZB, with ideal branch currents, is 17.3 nA at 0 C, 18.1 nA at
*   27 C and 19.8 nA at 70 C (typical models, make openloop).
*
* Loop sign
*   ZA - ZB = (VGS3 - VGS6) - UT ln 49 rises with I above the operating point
*   and is n UT ln 4 - UT ln 49 < 0 near zero current, so the OTA raises GP
*   (less current) when ZA > ZB. ZA is the OTA's non-inverting input.
*
* Loop gain with both paths
*   The followers and the subthreshold diodes add the same terms to ZA and ZB
*   (QA and QB each load one gm of I/(n UT) with eight unit gates), so the
*   difference comes from VA and NB,
*     d(ZA - ZB)/dI = 1/(gm3 (1 + s tA)) - 1/(gm6 (1 + s tB))
*   with tA = C_VA/gm3 and tB = C_NB/gm6. In the EKV form gm = I/(n UT) times
*   2/(1 + sqrt(1 + 4 IC)). M3 runs near IC 4 and M6 near IC 1 at equal
*   current, so gm6/gm3 = 0.62/0.39 = 1.6 and the dc difference keeps 37% of
*   1/gm3. C_NB = 4 C_VA, so tB = 2.5 tA. The numerator
*     (1/gm3 - 1/gm6) + s (tB/gm3 - tA/gm6)
*   has both coefficients positive, so its zero is in the left half-plane.
*   It would move to the right only if tB fell under (gm3/gm6) tA = 0.63 tA,
*   that is if node NB were made much faster than node VA.
*   With the OTA (gm_ota = I/2/(n UT) a side) driving the mirror gates on GP
*     T(s) = gm_ota/(s C_GP) x gm_p x d(ZA - ZB)/dI
*   The pole of GP dominates and the crossing sits near 5 kHz, under the
*   poles of VA and NB (tens of kHz) at every corner.

.subckt lavref_bias VDD VSS ENB IA IB ZA ZB NB

* M1, 7 units, gate and drain on IA
XM1A  IA   IA  VA  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1B  IA   IA  VA  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1C  IA   IA  VA  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1D  IA   IA  VA  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1E  IA   IA  VA  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1F  IA   IA  VA  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1G  IA   IA  VA  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* M3, one string, diode
XM3A  VA   VA  A1  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3B  A1   VA  A2  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3C  A2   VA  A3  VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3D  A3   VA  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M2, 1 unit, follower onto ZA
XM2   DA   IA  ZA  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* ZA sink, a copy of M3
XS3A  ZA   VA  SA1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3B  SA1  VA  SA2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3C  SA2  VA  SA3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3D  SA3  VA  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M4, 1 unit, gate and drain on IB
XM4   IB   IB  NB  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* M6, four strings, diode
XM6A1 NB   NB  B11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6A2 B11  NB  B12 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6A3 B12  NB  B13 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6A4 B13  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6B1 NB   NB  B21 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6B2 B21  NB  B22 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6B3 B22  NB  B23 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6B4 B23  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6C1 NB   NB  B31 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6C2 B31  NB  B32 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6C3 B32  NB  B33 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6C4 B33  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6D1 NB   NB  B41 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6D2 B41  NB  B42 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6D3 B42  NB  B43 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6D4 B43  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* M5, 7 units, follower onto ZB
XM5A  DB   IB  ZB  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM5B  DB   IB  ZB  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM5C  DB   IB  ZB  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM5D  DB   IB  ZB  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM5E  DB   IB  ZB  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM5F  DB   IB  ZB  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM5G  DB   IB  ZB  VSS sky130_fd_pr__nfet_01v8_lvt W=7.5 L=5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* ZB sink, a copy of M6
XS6A1 ZB   NB  C11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6A2 C11  NB  C12 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6A3 C12  NB  C13 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6A4 C13  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6B1 ZB   NB  C21 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6B2 C21  NB  C22 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6B3 C22  NB  C23 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6B4 C23  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6C1 ZB   NB  C31 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6C2 C31  NB  C32 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6C3 C32  NB  C33 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6C4 C33  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6D1 ZB   NB  C41 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6D2 C41  NB  C42 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6D3 C42  NB  C43 VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS6D4 C43  NB  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower drain switches
XSWA  DA   ENB VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSWB  DB   ENB VDD VDD sky130_fd_pr__pfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps on every core gate
XCLA  IA   ENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLB  IB   ENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLC  VA   ENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLD  NB   ENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps on the follower outputs
* Once both sinks are off, ZA and ZB keep their charge for milliseconds, and
* the OTA pair with its tail clamped would conduct from it. These hold both
* inputs at VSS.
XCLE  ZA   ENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLF  ZB   ENB VSS VSS sky130_fd_pr__nfet_01v8     W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends lavref_bias
