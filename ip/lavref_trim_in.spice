* ------------------------------------------------------------------------------
* lavref_trim_in.spice   trim inputs restored to the VDD rail
* ------------------------------------------------------------------------------
* TRIM[3:0] are static 1.8 V logic from another domain and may sit 0.36 V
* under VDD, as EN does. Each bit gets the two inverters of lavref_en, so T
* (the bit) and TB (its complement) swing rail to rail and no switch of the
* trimmed stack is left half on. The long channels keep the through current
* of a slow edge to a few uA for a few ns.
*
* Leakage
*   An input at 1.62 V with VDD at 1.98 V leaves the input pfet at VSG
*   0.36 V, about 0.6 V under its threshold. At ff and 85 C that bit draws
*   55 pA more than at 0 V or 1.98 V, and the four restorers idle at 41 pA
*   together (transient of this cell alone, schematic), against 0.5 nA a
*   bit.
*
* Wire loads
*   Each restorer is drawn like lavref_en, so its inner nets carry the
*   wiring of lavref_en's own extraction (EN 1.07 fF, ENB 1.86 fF, ENI
*   0.68 fF, every coupling counted to ground). The routes from the pins and
*   to lavref_out_trim are in the top cell.

.subckt lavref_trim_in VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 T0 T1 T2 T3 TB0 TB1 TB2 TB3

* bit 0
XP10 TB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN10 TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP20 T0  TB0   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN20 T0  TB0   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
XP11 TB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN11 TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP21 T1  TB1   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN21 T1  TB1   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XP12 TB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN12 TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP22 T2  TB2   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN22 T2  TB2   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XP13 TB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN13 TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP23 T3  TB3   VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN23 T3  TB3   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
CWI0 TRIM0 VSS 1.07f
CWI1 TRIM1 VSS 1.07f
CWI2 TRIM2 VSS 1.07f
CWI3 TRIM3 VSS 1.07f
CWB0 TB0   VSS 1.86f
CWB1 TB1   VSS 1.86f
CWB2 TB2   VSS 1.86f
CWB3 TB3   VSS 1.86f
CWT0 T0    VSS 0.68f
CWT1 T1    VSS 0.68f
CWT2 T2    VSS 0.68f
CWT3 T3    VSS 0.68f

.ends lavref_trim_in
