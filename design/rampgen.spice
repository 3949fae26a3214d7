* ---------------------------------------------------------------------------
* rampgen.spice  compensated, shaped reset-gate ramp driver
* ---------------------------------------------------------------------------
.subckt rampgen IN SLOW OFF OUT IBIAS REF VDD VSS

* ---------------------------------------------------------------------------
* reference
* ---------------------------------------------------------------------------
* The leg unit XMA carries half of VGS/R plus a quarter of IBIAS. VGS/R is nearly flat over
* the corners and IBIAS moves by -30% to +40%, so their sum scales like the edge's swing and
* the edge time holds within a few percent.
XMPB    IBIAS IBIAS VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   as=0.6  ad=0.6  ps=4.6  pd=4.6
XMPS1   NG    IBIAS VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.5  l=6   as=0.15 ad=0.15 ps=1.6  pd=1.6   ; 1/12 of IBIAS
XMD1    NG    NG    NG1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   as=0.13 ad=0.13 ps=1.5  pd=1.5
XMD2    NG1   NG1   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   as=0.13 ad=0.13 ps=1.5  pd=1.5   ; its VGS ends up across XR
XMF     NP    NG    NS    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=4   as=0.15 ad=0.15 ps=1.6  pd=1.6   ; near XMD1's density
XR      NS    VSS   VSS         sky130_fd_pr__res_high_po    w=0.35 l=1945                                   ; 0.5 uA, trims the edge time
XMP1    NP    NP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=12  as=0.6  ad=0.6  ps=4.6  pd=4.6   ; long, the copy must not follow VDD
XMP2    NX    NP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=12  as=0.3  ad=0.3  ps=2.6  pd=2.6   ; half of the resistor current
XMPS2   NX    IBIAS VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=3.2  l=12  as=0.96 ad=0.96 ps=7    pd=7     ; bias share, sets the corner balance
XMA     NX    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=6.2 as=0.15 ad=0.15 ps=1.6  pd=1.6   ; leg unit, 0.5 uA, longer to trim both edges
XCX     NX    VSS               sky130_fd_pr__cap_mim_m3_1   w=40   l=40                                     ; holds NX against the legs' switching kicks

* ---------------------------------------------------------------------------
* control inverters
* ---------------------------------------------------------------------------
XMPI1   INB   IN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 as=0.6  ad=0.6  ps=4.6  pd=4.6
XMNI1   INB   IN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.3  ad=0.3  ps=2.6  pd=2.6
XMPI2   SLOWB SLOW  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 as=0.6  ad=0.6  ps=4.6  pd=4.6
XMNI2   SLOWB SLOW  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.3  ad=0.3  ps=2.6  pd=2.6

* ---------------------------------------------------------------------------
* window detectors
* ---------------------------------------------------------------------------
* Each threshold is a stack of gate-source drops, so it moves with M1's turn-off over the
* corners. The sources run only while IN is low, and neither stack conducts with OUT at 0 V,
* so an idle driver draws nothing here.
XMPT1   NPT   IBIAS VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=2   as=0.6  ad=0.6  ps=4.6  pd=4.6   ; 1 uA, only while OUT is above the window
XMPT2   TD    IN    NPT   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.3  ad=0.3  ps=2.6  pd=2.6
XMT     TD    OUT   NT1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2.1  l=5   as=0.63 ad=0.63 ps=4.8  pd=4.8   ; small gate keeps OUT's fall off TD
XMDT    VSS   VSS   NT1   NT1   sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4   as=1.5  ad=1.5  ps=10.6 pd=10.6  ; own well, no body effect
XMPT3   TOP   TD    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   as=0.13 ad=0.13 ps=1.5  pd=1.5
XMNT3   TOP   TD    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   as=0.13 ad=0.13 ps=1.5  pd=1.5

XMPB1   NPB   IBIAS VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   as=0.13 ad=0.13 ps=1.5  pd=1.5   ; 0.1 uA
XMPB2   BD    IN    NPB   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMBT    BD    OUT   NB1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=1   as=2.4  ad=2.4  ps=16.6 pd=16.6
XMDB    NB1   NB1   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=50   l=1   as=15   ad=15   ps=101  pd=101  mult=8 m=8  ; weak inversion, drifts like M1
XMPB3   BDB   BD    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMNB3   BDB   BD    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPB4   BOT   BDB   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMNB4   BOT   BDB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5

* ---------------------------------------------------------------------------
* pull-up and hard pull-down
* ---------------------------------------------------------------------------
XMPU    OUT   INB   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5 as=3    ad=3    ps=20.6 pd=20.6  ; 8.3 pF to VDD in under 100 ns
XMOFF   OUT   OFF   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 as=3    ad=3    ps=20.6 pd=20.6  ; 2 V to 10 mV within one clock

* ---------------------------------------------------------------------------
* ramp legs
* ---------------------------------------------------------------------------
* At 1 us only XMLB joins above the window, so the top falls at about 1.5 times the window
* slope and the OTA's replica can release its channel charge slowly enough for the loop to
* follow. Below the window XMLD takes the edge down fast. Every leg is drawn as unit fingers,
* and mult gives each leg the mismatch of all its fingers.
XMSW    OUT   INB   N1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 as=3    ad=3    ps=20.6 pd=20.6
XMLA    N1    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=6   as=0.15 ad=0.15 ps=1.6  pd=1.6  mult=5 m=5      ; 6 us slow
XMFT1   N1    TOP   N3    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 as=1.2  ad=1.2  ps=8.6  pd=8.6
XMFB1   N1    BOT   N3    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 as=1.2  ad=1.2  ps=8.6  pd=8.6
XMLB    N3    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=6   as=0.15 ad=0.15 ps=1.6  pd=1.6  mult=15 m=15    ; 6 us fast
XMSS    N1    SLOWB N2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 as=3    ad=3    ps=20.6 pd=20.6
XMLC    N2    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=6   as=0.15 ad=0.15 ps=1.6  pd=1.6  mult=36 m=36    ; 1 us slow, with XMLA
XMLE    N2    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=12  as=0.15 ad=0.15 ps=1.6  pd=1.6                   ; about half a unit, trims the 1 us edge
XMFB2   N2    BOT   N4    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 as=3    ad=3    ps=20.6 pd=20.6
XMLD    N4    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.5  l=6   as=0.15 ad=0.15 ps=1.6  pd=1.6  mult=150 m=150  ; 1 us bottom, with XMLB

.ends rampgen
