* loopcore, extracted by Magic (excerpt)
.subckt loopcore VDD VSS VREF COL VRD PD PR TCK RST RAMP SEL K1 K1B K2 K2B OTAEN OTAENB B IBRAMP IBSHS IBSHR
X0 B RAMP otaout VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=0.061712 ps=0.719467 w=0.42 l=0.5 m=6000 mult=6000
X30 COL SEL xpixel_src VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X123 VDD xpixel_fd xpixel_src VSS sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X2348 VRD RST xpixel_fd VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=1.746 ps=5.1 w=0.42 l=0.5
X2967 PD TCK xpixel_fd VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0609 pd=0.71 as=1.746 ps=5.1 w=0.42 l=0.5
Cw15 COL RST 1.4015e-16
.ends loopcore
