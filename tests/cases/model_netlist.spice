* loop core at schematic level, as signoff hands it over
.subckt loopcore VDD VSS VREF COL VRD PD PR TCK RST RAMP SEL K1 K1B K2 K2B OTAEN OTAENB B IBRAMP IBSHS IBSHR
xpixel   VDD  VRD  COL  PD  PR  TCK  RST  SEL  VSS          pixel5t
xota     VREF COL  OTAOUT  RAMP  B  IBOTA  OTAEN  OTAENB  VDD  VSS  ota
.ends loopcore
.subckt pixel5t VDD VRD COL PD PR TCK RST SEL VSS
XM1  VRD  RST  FD   VSS  sky130_fd_pr__nfet_g5v0d10v5
+    w=0.42 l=0.5 ad=0.38 as=3.50 pd=2.65 ps=10.0
XM3  VDD  FD   SRC  VSS  sky130_fd_pr__nfet_03v3_nvt
+    w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pixel5t
.subckt ota INP INN OUT RAMP B IBIAS EN ENB VDD VSS
xinpa    FL     INP    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2    mult=12 m=12
xinpb    DR     INP    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2    mult=12 m=12
xinna    FR     INN    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2    mult=12 m=12
xinnb    DL     INN    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2    mult=12 m=12
xrep     OUT    RAMP   B     VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  mult=6000 m=6000
.ends ota
