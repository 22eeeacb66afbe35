* ------------------------------------------------------------------------------
* lavref_startup.spice   placeholder start-up, kick off
* ------------------------------------------------------------------------------
.subckt lavref_startup VDD VSS ENI NB GP
XKOFF GP ENI GP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lavref_startup
