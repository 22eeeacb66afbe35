* ------------------------------------------------------------------------------
* lavref_out_trim.spice   output stack with a four-bit threshold trim
* ------------------------------------------------------------------------------
* Stack
*   VREF = VGS10 - VGS9 + VGS11, as in lavref_out. M10 is a diode on IO1
*   (I/2) at VSS, M9 (nfet_01v8, weak inversion) follows its gate down to
*   node B, and M11 (nfet_01v8_lvt, weak inversion) is a diode from VREF to
*   B fed by IO2 (I). The trim lengthens M10 downwards with a chain of
*   regular-threshold pieces, and a tap decoder shorts the chain to VSS
*   below the tap of the code, so code k keeps the top k chain units in the
*   string. Every code step adds one unit at the source end of M10 and is
*   the same kind of change at every boundary.
*
* Level
*   With tnom 30 C and tempmod 0 a threshold extrapolates to vth0 - kt1 at
*   0 K. The bins in use give
*     M10, lvt   W 1-1.65, L 8+    vth0 0.423   kt1 -0.258   0.681 V
*     M11, lvt   W 7+,     L 4-8   vth0 0.418   kt1 -0.254   0.672 V
*     M9,  01v8  W 7+,     L 1-2   vth0 0.508   kt1 -0.374   0.882 V
*   so VTH10 + VTH11 - VTH9 extrapolates to 0.471 V. The width, length and
*   body terms of the cards and the T ln T terms of the unequal mobility
*   exponents move the level at zero slope by tens of millivolts, so the
*   bins were chosen by simulation (design notes, section 8). At a least-
*   squares slope of zero over -40 to 85 C, the lvt-only stack of lavref_out
*   sits at 517 mV (tt). M11 in the L 4-8 bin (W 25, L 5) lowers that by
*   31 mV, and M10 at W/L 1/80 (W 1, L 20, four in series, nearer weak
*   inversion) with 14 M9 devices by another 17 mV, so code 0 sits near
*   469 mV at tt, 28 mV under it at sf and 28 mV over it at fs. The chain
*   then spans about 71 mV.
*
* Slope
*   A density knob (M9 count, M11 strings, node B sink, lvt length in M10)
*   moves VREF by T times its slope change, n (k/q) ln r, which is 3.3 uV/K
*   for each millivolt at 300 K. A regular piece at the source end of M10
*   raises the local threshold, and with it VGS10, by a fraction of the
*   flavour step (vth0 0.514 to 0.526 against 0.423) and makes VREF more
*   negative in slope, about -2 uV/K for each millivolt for the first units
*   and less further down the chain. Each unit therefore carries lvt pieces
*   of W 1.78, L 4 (2.25 squares, about +4 uV/K each) under its regular
*   device, two or three in units 1 to 8 and one in unit 9 and in a few of
*   the later units, so that each unit leaves the slope within a few uV/K
*   of its neighbour. Code 8 sits over both ends in slope at ss_m40 and
*   under them at ff_85, so units 6 and 9 each end with a half piece
*   (two W 1.78, L 4 pieces in parallel, 1.12 squares) that centres it. A
*   single W 3.56 device falls in another bin, and with it the line sweep
*   at sf and -40 C found no operating point. M9 has 14 devices, which
*   puts the least-squares slope at code 8 near -6 uV/K at tt.
*
* Step weights and bins
*   The source end gains less from each added square as the chain grows, so
*   the units hold 0.56 (units 1 to 5), 1.12 (6 to 9), 1.69 (10 and 11),
*   2.25, 2.81, 3.38 and 4.5 squares of regular device, which keeps every
*   step between about 3.5 and 7 mV at tt. Code 8 keeps units 1 to 8.
*   The gate area of a square is W^2, so every unit uses the narrowest
*   device whose bin keeps vth0 within 12 mV and kt1 within 0.003 of the
*   W 7+, L 4-8 bin, in which the regular pieces stay near slope-neutral.
*   A unit of 0.56 squares needs W 3.6 or more at L 2, which only the W 3-5
*   and W 7+ bins reach, so units 1 to 5 stay at W 7.2, L 4.05. Units 6 to 9 use W 2.9, L 3.26 (W 1.68-3, L 2-4), and units 10
*   to 15 use W 2 to 2.37 at L 4 to 9 (W 1.68-3, L 4-8 and L 8-20). W 3 to 5
*   and L under 2 are avoided, because their kt1 and ute tilt each unit by
*   tens of uV/K.

* Decoder and switch resistance
*   Taps P0 to P14 sit under units 1 to 15, and tap 15 is VSS. A binary
*   tree of nfet switches (TB0 or T0, then bit 1, bit 2 and bit 3) connects
*   the tap of the code to VSS through exactly four switches, each carrying
*   IO1 (I/2). Every switch of the conducting path has its source within
*   microvolts of VSS, so its gate sees the full supply. At ss, -40 C and
*   1.62 V (VT near 0.59 V, mu Cox near 370 uA/V^2) a W 0.84, L 0.5 switch
*   gives L / (W mu Cox Vov) = 1.6 kOhm, four give 6.3 kOhm and 44 uV at
*   7 nA, under an eighth of the tenth of the smallest step (3.5 mV). Off
*   switches leak about 25 pA each at ff and 85 C from the taps above the
*   conducting one, a fraction of a percent of IO1.
*
* Gate load of IO1
*   Every chain gate hangs on IO1, which charges from its mirror leg at I/2
*   with tau = C n UT / (I/2). The gate area on IO1 is about 680 um2 (M10
*   80, regular devices 254, lvt pieces 192, M9 158), or about 5.8 pF, and
*   sets the wake-up time.

* Node B, sinks and power-down
*   As in lavref_out: four sink units from the NW diode take 2 I, of which
*   M11 carries IO2 = I and M9 the other I. With ENI low, IO1, NW and VREF
*   are clamped to VSS and M9's drain is cut, so every branch is off. The
*   trim bits drive only gates and draw no current.
*
* Wire loads
*   The capacitors at the end are estimates of routes at about 0.1 fF per
*   um, for a drawing with the chain in two columns beside M10: IO1 runs
*   along every chain gate (at most 400 um), each trim bit pair along the
*   decoder (about 100 um), and the taps and decoder nodes about 20 um.

.subckt lavref_out_trim VDD VSS ENI ENB IO1 IO2 IO3 NW T0 T1 T2 T3 TB0 TB1 TB2 TB3 VREF

* ------------------------------------------------------------------------------
* Stack and trim chain
* ------------------------------------------------------------------------------

* M10, four lvt units in series, diode on IO1
* W/L 1/80 sits nearer weak inversion and lowers the flat level
XM10A  IO1   IO1   M1    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=20    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM10B  M1    IO1   M2    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=20    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM10C  M2    IO1   M3    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=20    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XM10D  M3    IO1   P0    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=20    nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* chain units, each a regular device followed by its lvt slope pieces
* W 1.78, L 4; the squares set the step and the lvt count the slope

* trim unit 1, 0.562 squares regular, 3 lvt pieces
XR1    P0    IO1   C1_1  VSS  sky130_fd_pr__nfet_01v8      W=7.2  L=4.05  nf=1 ad=2.088  as=2.088  pd=14.98 ps=14.98
XD1a   C1_1  IO1   C1_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD1b   C1_2  IO1   C1_3  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD1c   C1_3  IO1   P1    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 2, 0.562 squares regular, 2 lvt pieces
XR2    P1    IO1   C2_1  VSS  sky130_fd_pr__nfet_01v8      W=7.2  L=4.05  nf=1 ad=2.088  as=2.088  pd=14.98 ps=14.98
XD2a   C2_1  IO1   C2_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD2b   C2_2  IO1   P2    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 3, 0.562 squares regular, 2 lvt pieces
XR3    P2    IO1   C3_1  VSS  sky130_fd_pr__nfet_01v8      W=7.2  L=4.05  nf=1 ad=2.088  as=2.088  pd=14.98 ps=14.98
XD3a   C3_1  IO1   C3_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD3b   C3_2  IO1   P3    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 4, 0.562 squares regular, 2 lvt pieces
XR4    P3    IO1   C4_1  VSS  sky130_fd_pr__nfet_01v8      W=7.2  L=4.05  nf=1 ad=2.088  as=2.088  pd=14.98 ps=14.98
XD4a   C4_1  IO1   C4_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD4b   C4_2  IO1   P4    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 5, 0.562 squares regular, 2 lvt pieces
XR5    P4    IO1   C5_1  VSS  sky130_fd_pr__nfet_01v8      W=7.2  L=4.05  nf=1 ad=2.088  as=2.088  pd=14.98 ps=14.98
XD5a   C5_1  IO1   C5_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD5b   C5_2  IO1   P5    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 6, 1.124 squares regular, 2 lvt pieces and a half piece (XD6c, XD6d)
XR6    P5    IO1   C6_1  VSS  sky130_fd_pr__nfet_01v8      W=2.9  L=3.26  nf=1 ad=0.841  as=0.841  pd=6.38  ps=6.38
XD6a   C6_1  IO1   C6_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD6b   C6_2  IO1   C6_3  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD6c   C6_3  IO1   P6    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD6d   C6_3  IO1   P6    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 7, 1.124 squares regular, 3 lvt pieces
XR7    P6    IO1   C7_1  VSS  sky130_fd_pr__nfet_01v8      W=2.9  L=3.26  nf=1 ad=0.841  as=0.841  pd=6.38  ps=6.38
XD7a   C7_1  IO1   C7_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD7b   C7_2  IO1   C7_3  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD7c   C7_3  IO1   P7    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 8, 1.124 squares regular, 3 lvt pieces
XR8    P7    IO1   C8_1  VSS  sky130_fd_pr__nfet_01v8      W=2.9  L=3.26  nf=1 ad=0.841  as=0.841  pd=6.38  ps=6.38
XD8a   C8_1  IO1   C8_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD8b   C8_2  IO1   C8_3  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD8c   C8_3  IO1   P8    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 9, 1.124 squares regular, 1 lvt piece and a half piece (XD9b, XD9c)
XR9    P8    IO1   C9_1  VSS  sky130_fd_pr__nfet_01v8      W=2.9  L=3.26  nf=1 ad=0.841  as=0.841  pd=6.38  ps=6.38
XD9a   C9_1  IO1   C9_2  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD9b   C9_2  IO1   P9    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14
XD9c   C9_2  IO1   P9    VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 10, 1.688 squares regular, 1 lvt piece
XR10   P9    IO1   C10_1 VSS  sky130_fd_pr__nfet_01v8      W=2.37 L=4     nf=1 ad=0.6873 as=0.6873 pd=5.32  ps=5.32
XD10a  C10_1 IO1   P10   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 11, 1.688 squares regular, 1 lvt piece
XR11   P10   IO1   C11_1 VSS  sky130_fd_pr__nfet_01v8      W=2.37 L=4     nf=1 ad=0.6873 as=0.6873 pd=5.32  ps=5.32
XD11a  C11_1 IO1   P11   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 12, 2.25 squares regular
XR12   P11   IO1   P12   VSS  sky130_fd_pr__nfet_01v8      W=2    L=4.5   nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* trim unit 13, 2.812 squares regular, 1 lvt piece
XR13   P12   IO1   C13_1 VSS  sky130_fd_pr__nfet_01v8      W=2    L=5.625 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XD13a  C13_1 IO1   P13   VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.78 L=4     nf=1 ad=0.5162 as=0.5162 pd=4.14  ps=4.14

* trim unit 14, 3.375 squares regular
XR14   P13   IO1   P14   VSS  sky130_fd_pr__nfet_01v8      W=2    L=6.75  nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* trim unit 15, 4.5 squares regular
XR15   P14   IO1   VSS   VSS  sky130_fd_pr__nfet_01v8      W=2    L=9     nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* Tap decoder
* ------------------------------------------------------------------------------

* W 0.84, L 0.5 gives 1.6 kOhm at ss, -40 C, 1.62 V

* bit 0, one of each tap pair
XS00   P0    TB0   SA0   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS01   P1    T0    SA0   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS02   P2    TB0   SA1   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS03   P3    T0    SA1   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS04   P4    TB0   SA2   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS05   P5    T0    SA2   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS06   P6    TB0   SA3   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS07   P7    T0    SA3   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS08   P8    TB0   SA4   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS09   P9    T0    SA4   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS010  P10   TB0   SA5   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS011  P11   T0    SA5   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS012  P12   TB0   SA6   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS013  P13   T0    SA6   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS014  P14   TB0   SA7   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS015  VSS   T0    SA7   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* bit 1
XS10   SA0   TB1   SB0   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS11   SA1   T1    SB0   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS12   SA2   TB1   SB1   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS13   SA3   T1    SB1   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS14   SA4   TB1   SB2   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS15   SA5   T1    SB2   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS16   SA6   TB1   SB3   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS17   SA7   T1    SB3   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* bit 2
XS20   SB0   TB2   SC0   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS21   SB1   T2    SC0   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS22   SB2   TB2   SC1   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS23   SB3   T2    SC1   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* bit 3
XS30   SC0   TB3   VSS   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XS31   SC1   T3    VSS   VSS  sky130_fd_pr__nfet_01v8      W=0.84 L=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* ------------------------------------------------------------------------------
* Follower and output diode
* ------------------------------------------------------------------------------

* M9, 14 devices, follower to node B
* the count sets the slope at code 8
XM9_01 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_02 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_03 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_04 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_05 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_06 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_07 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_08 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_09 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_10 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_11 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_12 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_13 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XM9_14 D9    IO1   B     VSS  sky130_fd_pr__nfet_01v8      W=7.5  L=1.5  nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58

* M11, 2 strings of 2, diode from VREF to B
* the L 4-8 bin lowers the flat level by 31 mV against L 1.5
XM11A  VREF  VREF  U1    VSS  sky130_fd_pr__nfet_01v8_lvt  W=25   L=5    nf=1 ad=7.25   as=7.25   pd=50.58 ps=50.58
XM11B  U1    VREF  B     VSS  sky130_fd_pr__nfet_01v8_lvt  W=25   L=5    nf=1 ad=7.25   as=7.25   pd=50.58 ps=50.58
XM11C  VREF  VREF  U2    VSS  sky130_fd_pr__nfet_01v8_lvt  W=25   L=5    nf=1 ad=7.25   as=7.25   pd=50.58 ps=50.58
XM11D  U2    VREF  B     VSS  sky130_fd_pr__nfet_01v8_lvt  W=25   L=5    nf=1 ad=7.25   as=7.25   pd=50.58 ps=50.58

* ------------------------------------------------------------------------------
* Node B sink and NW bias
* ------------------------------------------------------------------------------

* node B sink, 4 units from NW
XSB1   B     NW    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=7.5  L=5    nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XSB2   B     NW    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=7.5  L=5    nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XSB3   B     NW    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=7.5  L=5    nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XSB4   B     NW    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=7.5  L=5    nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58

* NW diode, 1 unit on IO3
XNW    IO3   IO3   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt  W=7.5  L=5    nf=1 ad=2.175  as=2.175  pd=15.58 ps=15.58
XNWL   IO3   ENI   NW    VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Switches and power-down clamps
* ------------------------------------------------------------------------------

* IO2 feed switch
XSWO   IO2   ENI   VREF  VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* M9 drain switch
XSW9   D9    ENB   VDD   VDD  sky130_fd_pr__pfet_01v8      W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* power-down clamps
XCLV   VREF  ENB   VSS   VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCLN   NW    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCLM   IO1   ENB   VSS   VSS  sky130_fd_pr__nfet_01v8      W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

CWIO1  IO1   VSS   40f
CWB    B     VSS   6f
CWD9   D9    VSS   4f
CWVR   VREF  VSS   3f
CWNW   NW    VSS   3f
CWT0   T0    VSS   10f
CWT1   T1    VSS   10f
CWT2   T2    VSS   10f
CWT3   T3    VSS   10f
CWTB0  TB0   VSS   10f
CWTB1  TB1   VSS   10f
CWTB2  TB2   VSS   10f
CWTB3  TB3   VSS   10f
CWP0   P0    VSS   2f
CWP1   P1    VSS   2f
CWP2   P2    VSS   2f
CWP3   P3    VSS   2f
CWP4   P4    VSS   2f
CWP5   P5    VSS   2f
CWP6   P6    VSS   2f
CWP7   P7    VSS   2f
CWP8   P8    VSS   2f
CWP9   P9    VSS   2f
CWP10  P10   VSS   2f
CWP11  P11   VSS   2f
CWP12  P12   VSS   2f
CWP13  P13   VSS   2f
CWP14  P14   VSS   2f
CWSA0  SA0   VSS   2f
CWSA1  SA1   VSS   2f
CWSA2  SA2   VSS   2f
CWSA3  SA3   VSS   2f
CWSA4  SA4   VSS   2f
CWSA5  SA5   VSS   2f
CWSA6  SA6   VSS   2f
CWSA7  SA7   VSS   2f
CWSB0  SB0   VSS   2f
CWSB1  SB1   VSS   2f
CWSB2  SB2   VSS   2f
CWSB3  SB3   VSS   2f
CWSC0  SC0   VSS   2f
CWSC1  SC1   VSS   2f
.ends lavref_out_trim
