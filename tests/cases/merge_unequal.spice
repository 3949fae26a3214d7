* no two devices here are equal and parallel
.subckt odd A B C G VSS
X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X1 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.6
X2 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.84 l=0.5
X3 A G C VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X4 A B G VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X5 A G B VSS sky130_fd_pr__nfet_03v3_nvt ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
.ends odd
