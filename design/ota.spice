* ---------------------------------------------------------------------------
* ota.spice  recycling folded-cascode OTA with gain-scheduling replica
* ---------------------------------------------------------------------------

.subckt ota INP INN OUT RAMP B IBIAS EN ENB VDD VSS

* ---------------------------------------------------------------------------
* bias
* ---------------------------------------------------------------------------
* The IBIAS diode is narrow and long, so its gate also serves as the PMOS
* cascode bias and leaves about 0.4 V across the recycling mirror outputs.
xpbias   IBIAS  IBIAS  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=0.6  l=4    as=0.17 ad=0.17 ps=1.78   pd=1.78
xpref    NBIAS  IBIAS  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=0.6  l=4    as=0.17 ad=0.17 ps=1.78   pd=1.78
xnref    NBIAS  NBIAS  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=1    as=0.58 ad=0.58 ps=4.58   pd=4.58
xpcas    NCAS   IBIAS  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=0.6  l=4    as=0.17 ad=0.17 ps=1.78   pd=1.78
* long diode, one VGS plus about 0.3 V for the output mirror cascodes
xncas    NCAS   NCAS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=6    as=0.29 ad=0.29 ps=2.58   pd=2.58
* enable switches the tail gate only, so the reference keeps running
xnen     NTG    EN     NBIAS VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  as=0.29 ad=0.29 ps=2.58   pd=2.58
xnoff    NTG    ENB    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=0.5  as=0.29 ad=0.29 ps=2.58   pd=2.58
* tail, 23 units, near weak inversion for a small VDS,sat
xntail   TAIL   NTG    VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=46   l=1    as=13.3 ad=13.3 ps=92.58  pd=92.58

* ---------------------------------------------------------------------------
* input quad, 120 um2 each, one instance a device for mismatch
* ---------------------------------------------------------------------------
xinpa    FL     INP    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=120  l=1    as=34.8 ad=34.8 ps=240.58 pd=240.58
xinpb    DR     INP    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=120  l=1    as=34.8 ad=34.8 ps=240.58 pd=240.58
xinna    FR     INN    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=120  l=1    as=34.8 ad=34.8 ps=240.58 pd=240.58
xinnb    DL     INN    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=120  l=1    as=34.8 ad=34.8 ps=240.58 pd=240.58

* ---------------------------------------------------------------------------
* recycling mirrors, ratio 2
* ---------------------------------------------------------------------------
* 60 um2 diodes in moderate inversion. A longer L lowers their offset but
* moves the mirror pole onto the unity-gain frequency and eats the 0.36 V
* that OUT needs at 2.5 V on a 3.0 V supply.
xpdl     DL     DL     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=20   l=3    as=5.8  ad=5.8  ps=40.58  pd=40.58
xpfl     FL     DL     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=40   l=3    as=11.6 ad=11.6 ps=80.58  pd=80.58
xpdr     DR     DR     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=20   l=3    as=5.8  ad=5.8  ps=40.58  pd=40.58
xpfr     FR     DR     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=40   l=3    as=11.6 ad=11.6 ps=80.58  pd=80.58

* ---------------------------------------------------------------------------
* folding cascodes
* ---------------------------------------------------------------------------
xpcl     X      IBIAS  FL    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=20   l=1    as=5.8  ad=5.8  ps=40.58  pd=40.58
xpcr     OUT    IBIAS  FR    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=20   l=1    as=5.8  ad=5.8  ps=40.58  pd=40.58

* ---------------------------------------------------------------------------
* output mirror, low-voltage cascode with a level-shifted input
* ---------------------------------------------------------------------------
* The mirror gates G are driven from X through a follower, so X sits one VGS
* above G (about 1.55 V, OUT's level at balance) while its impedance stays
* near 1/gm of the mirror. The follower drives gates only and never starves.
xncl     X      NCAS   SL    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=1    as=2.9  ad=2.9  ps=20.58  pd=20.58
xncr     OUT    NCAS   SR    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=1    as=2.9  ad=2.9  ps=20.58  pd=20.58
* weak inversion, so that X stays near 1/gm and RGAIN takes little signal
xnml     SL     G      VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=100  l=1    as=29.0 ad=29.0 ps=200.58 pd=200.58
xnmr     SR     G      VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=100  l=1    as=29.0 ad=29.0 ps=200.58 pd=200.58
* 1 uA, sized so that its VGS under body effect puts X near 1.55 V at tt
xnls     VDD    X      G     VSS  sky130_fd_pr__nfet_g5v0d10v5  w=20   l=0.5  as=5.8  ad=5.8  ps=40.58  pd=40.58
xnlsb    G      NBIAS  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=2    l=1    as=0.58 ad=0.58 ps=4.58   pd=4.58

* ---------------------------------------------------------------------------
* gain limit
* ---------------------------------------------------------------------------
* The mirror doubles the conductance of RGAIN, so OUT sees RGAIN / 2 and the
* open-loop gain is about gm RGAIN / 2. It is held near 16 at tt because the
* loop's phase margin where the replica hands over falls as this gain rises.
xrgain   OUT    X      VSS        sky130_fd_pr__res_high_po     w=0.35 l=90

* ---------------------------------------------------------------------------
* gain-schedule replica of the pixel reset transistor
* ---------------------------------------------------------------------------
* 8000 fingers of M1's own size. m copies the finger and mult scales the
* kit's mismatch by 1/sqrt(8000), so the whole replica does not take one
* minimum device's VT draw. The replica carries no DC current.
xrep     OUT    RAMP   B     VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  as=0.06 ad=0.06 ps=0.71   pd=0.71   mult=8000  m=8000
* B holds the last reset level, about 30 pF
xhold    B      VSS               sky130_fd_pr__cap_mim_m3_1    w=30   l=30   m=16

.ends ota
