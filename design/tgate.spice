* ---------------------------------------------------------------------------
* tgate.spice  transmission gate for K1, K2 and the sample switches
* ---------------------------------------------------------------------------

.subckt tgate A B EN ENB VDD VSS

* sized for K1 at 1.55 V and 3.0 V, where both devices sit near threshold
xn   A  EN   B  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=16  l=0.5  as=4.64  ad=4.64  ps=32.58  pd=32.58
xp   A  ENB  B  VDD  sky130_fd_pr__pfet_g5v0d10v5  w=32  l=0.5  as=9.28  ad=9.28  ps=64.58  pd=64.58

.ends tgate
