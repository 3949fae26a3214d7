* three fingers of one device, one with drain and source swapped
.subckt pair A B G VSS
X0 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.12 ps=1.4 w=0.42 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.06 pd=0.71 as=0.06 ps=0.71 w=0.42 l=0.5
X3 A VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 A VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 A B 1.5e-15
C1 G VSS 2f
.ends pair
