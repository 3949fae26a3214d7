* ---------------------------------------------------------------------------
* ota.spice  recycling folded-cascode OTA with gain-scheduling replica
* ---------------------------------------------------------------------------

.subckt ota INP INN OUT RAMP B IBIAS EN ENB VDD VSS

* Arrays are unit fingers with m = mult, so that the drawn fingers merge
* into one device for LVS and the kit scales the array's mismatch by its area.

* ---------------------------------------------------------------------------
* bias reference, 20 um2 units
* ---------------------------------------------------------------------------
* The IBIAS diode's gate also biases the PMOS cascodes, which leaves about
* 0.4 V across the recycling mirror outputs.
xpbias   IBIAS  IBIAS  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=10   as=0.58 ad=0.58 ps=4.58   pd=4.58
xpref    NBIAS  IBIAS  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=10   as=0.58 ad=0.58 ps=4.58   pd=4.58
xnref    NBIAS  NBIAS  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=5    as=1.16 ad=1.16 ps=8.58   pd=8.58
xpcas    NCAS   IBIAS  VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=2    l=10   as=0.58 ad=0.58 ps=4.58   pd=4.58
* long diode, one VGS plus about 0.3 V for the output mirror cascodes
xncas    NCAS   NCAS   VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=1    l=20   as=0.29 ad=0.29 ps=2.58   pd=2.58

* ---------------------------------------------------------------------------
* tail and enable
* ---------------------------------------------------------------------------
* OTAEN opens a switch under the tail, whose gate stays on the reference,
* so the OTA wakes at once. Switching the 580 um2 tail gate instead starved
* the reference for over a microsecond. ENB is not used inside.
xntail   TAIL   NBIAS  NTS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=5    as=1.16 ad=1.16 ps=8.58   pd=8.58   mult=29 m=29
xnen     NTS    EN     VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5  as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=2 m=2

* ---------------------------------------------------------------------------
* input quad, 240 um2 each, one instance a device for mismatch
* ---------------------------------------------------------------------------
xinpa    FL     INP    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=12 m=12
xinpb    DR     INP    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=12 m=12
xinna    FR     INN    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=12 m=12
xinnb    DL     INN    TAIL  VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=12 m=12

* ---------------------------------------------------------------------------
* recycling mirrors, ratio 2
* ---------------------------------------------------------------------------
* Strong inversion for current matching. A longer L moves the mirror pole
* onto the unity-gain frequency and eats the headroom OUT needs at 3.0 V.
xpdl     DL     DL     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=4    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=3 m=3
xpfl     FL     DL     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=4    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=6 m=6
xpdr     DR     DR     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=4    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=3 m=3
xpfr     FR     DR     VDD   VDD  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=4    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=6 m=6

* ---------------------------------------------------------------------------
* folding cascodes
* ---------------------------------------------------------------------------
xpcl     X      IBIAS  FL    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=1    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=2 m=2
xpcr     OUT    IBIAS  FR    VDD  sky130_fd_pr__pfet_g5v0d10v5  w=10   l=1    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=2 m=2

* ---------------------------------------------------------------------------
* output mirror, low-voltage cascode with a level-shifted input
* ---------------------------------------------------------------------------
* The mirror gates G are driven from X through a follower, so X sits one VGS
* above G (about 1.55 V, OUT's level at balance) while its impedance stays
* near 1/gm of the mirror. The follower drives gates only and never starves.
xncl     X      NCAS   SL    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=1    as=2.9  ad=2.9  ps=20.58  pd=20.58
xncr     OUT    NCAS   SR    VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=1    as=2.9  ad=2.9  ps=20.58  pd=20.58
* weak inversion, so that X stays near 1/gm and RGAIN takes little signal
xnml     SL     G      VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=1    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=10 m=10
xnmr     SR     G      VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=1    as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=10 m=10
* 1 uA, sized so that its VGS under body effect puts X near 1.55 V at tt
xnls     VDD    X      G     VSS  sky130_fd_pr__nfet_g5v0d10v5  w=10   l=0.5  as=2.9  ad=2.9  ps=20.58  pd=20.58  mult=2 m=2
xnlsb    G      NBIAS  VSS   VSS  sky130_fd_pr__nfet_g5v0d10v5  w=4    l=5    as=1.16 ad=1.16 ps=8.58   pd=8.58

* ---------------------------------------------------------------------------
* gain limit
* ---------------------------------------------------------------------------
* The mirror doubles the conductance of RGAIN, so OUT sees RGAIN / 2 and the
* open-loop gain is about gm RGAIN / 2.
xrgain   OUT    X      VSS        sky130_fd_pr__res_high_po     w=0.35 l=50

* ---------------------------------------------------------------------------
* gain-schedule replica of the pixel reset transistor
* ---------------------------------------------------------------------------
* 6000 fingers of M1's own size carry no DC current. B holds the last
* reset level on about 30 pF stacked over the replica.
xrep     OUT    RAMP   B     VSS  sky130_fd_pr__nfet_g5v0d10v5  w=0.42 l=0.5  as=0.06 ad=0.06 ps=0.71   pd=0.71   mult=6000 m=6000
xhold    B      VSS               sky130_fd_pr__cap_mim_m3_1    w=30   l=30   m=16

.ends ota
