* ---------------------------------------------------------------------------
* pixel5t.spice  five-transistor global-shutter pixel
* ---------------------------------------------------------------------------
* FD is the drawn n+ junction shared by the M1 source and the M2 drain, plus
* the M3 gate. The PPD itself is a bench model on PD.

.subckt pixel5t VDD VRD COL PD PR TCK RST SEL VSS

* reset
* minimum width keeps the RST overlap coupling into FD low, and the OTA
* replica is built from fingers of exactly this device. Its source is the
* FD junction, drawn at 3.5 um2 so that C_FD lands near 4.5 fF
XM1  VRD  RST  FD   VSS  sky130_fd_pr__nfet_g5v0d10v5
+    w=0.42 l=0.5 ad=0.38 as=3.50 pd=2.65 ps=10.0

* transfer
* FD side is the junction drawn with M1 and the PD side is the pinned diode
* itself, so neither carries a diffusion of its own here
XM2  FD   TCK  PD   VSS  sky130_fd_pr__nfet_g5v0d10v5
+    w=0.42 l=0.5 ad=0    as=0    pd=0    ps=0

* source follower
* native device, 4/0.5 so its VT mismatch after the loop stays near 0.3 mV
XM3  VDD  FD   SRC  VSS  sky130_fd_pr__nfet_03v3_nvt
+    w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* row select
* wide enough that its drop at 10 uA stays below 0.3 V at ss_cold
XM4  SRC  SEL  COL  VSS  sky130_fd_pr__nfet_g5v0d10v5
+    w=2    l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* global reset of the photodiode
XM5  VDD  PR   PD   VSS  sky130_fd_pr__nfet_g5v0d10v5
+    w=0.42 l=0.5 ad=0.38 as=0    pd=2.65 ps=0

.ends pixel5t
