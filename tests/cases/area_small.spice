* area_small.spice  two-level netlist of known device area
.subckt leaf A B VSS
XM1  A  B  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 mult=3 m=3 ; 6 um2
XR1  A  B  VSS     sky130_fd_pr__res_high_po    w=0.35 l=20           $ 7 um2
.ends leaf
.subckt top A B VDD VSS
XC1  A  VSS         sky130_fd_pr__cap_mim_m3_1 w=10 l=5 m=2
XP1  A  B  VDD VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
+ as=0.6 ad=0.6
XL   A  B  VSS      leaf m=2
.ends top
