* ---------------------------------------------------------------------------
* samplehold.spice  sample switch, hold capacitor and PMOS follower
* ---------------------------------------------------------------------------
.subckt samplehold IN S SB OUT IBIAS VDD VSS

* ---------------------------------------------------------------------------
* sample and hold
* ---------------------------------------------------------------------------
XSW     IN    HOLD  S     SB    VDD   VSS   tgate
XCH     HOLD  VSS               sky130_fd_pr__cap_mim_m3_1   w=16   l=16                                     ; 0.5 pF

* ---------------------------------------------------------------------------
* follower
* ---------------------------------------------------------------------------
XMPB    IBIAS IBIAS VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6
XMPC    OUT   IBIAS VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=2 m=2  ; 2 uA, slews 0.5 pF at 4 V/us
* The follower sits in its own n-well with the body on its source, so its gain has no body effect.
XMPF    VSS   HOLD  OUT   OUT   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1   as=1.2  ad=1.2  ps=8.6  pd=8.6

.ends samplehold
