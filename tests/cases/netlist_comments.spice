* netlist_comments.spice  inline comments, a continuation and mixed case
.SUBCKT Cell A B VSS
XM1  A  G  B  VSS  sky130_fd_pr__nfet_g5v0d10v5 W=4 l=2   ; K = 4, long for matching
+    m=3
XM2  B  G  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1u l=0.5 $ a dollar comment
R1   A  B  1k
.ENDS Cell
