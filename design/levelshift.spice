* ----------------------------------------------------------------------------
* levelshift.spice   1.8 V to 3.3 V level shifter
* ----------------------------------------------------------------------------

.subckt levelshift IN OUT OUTB VDDL VDD VSS

* input inverter on VDDL
XMNI  INB  IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ thick oxide, IN reaches 1.98 V
XMPI  INB  IN   VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 as=0.58  ad=0.58  ps=4.58  pd=4.58  $ wide, little overdrive at 1.62 V cold

* latch pull-downs
XMNA  NA   IN   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ beats MPA at fs, -40 C, 1.62 V in, 3.6 V
XMNB  NB   INB  VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 as=1.16  ad=1.16  ps=8.58  pd=8.58  $ same as MNA

* cross-coupled loads
XMPA  NA   NB   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   as=0.122 ad=0.122 ps=1.42  pd=1.42  $ long and narrow, ratio against MNA
XMPB  NB   NA   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   as=0.122 ad=0.122 ps=1.42  pd=1.42  $ same as MPA

* OUT driver, two stages from NB
XMN1  X    NB   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ light load on the latch
XMP1  X    NB   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 as=0.58  ad=0.58  ps=4.58  pd=4.58
XMN2  OUT  X    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5 as=2.32  ad=2.32  ps=16.58 pd=16.58  $ 2 pF gate line in a few ns
XMP2  OUT  X    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=16   l=0.5 as=4.64  ad=4.64  ps=32.58 pd=32.58

* OUTB driver, two stages from NA
XMN3  Y    NA   VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29  ad=0.29  ps=2.58  pd=2.58  $ matches the load on NB
XMP3  Y    NA   VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 as=0.58  ad=0.58  ps=4.58  pd=4.58
XMN4  OUTB Y    VSS  VSS  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 as=0.58  ad=0.58  ps=4.58  pd=4.58  $ local inverse, light load
XMP4  OUTB Y    VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 as=1.16  ad=1.16  ps=8.58  pd=8.58

.ends
