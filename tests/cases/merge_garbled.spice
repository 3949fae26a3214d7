* a device line cut short
.subckt bad A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X1 A G
.ends bad
