* ---------------------------------------------------------------------------
* colload.spice  column current sink and beta-multiplier bias
* ---------------------------------------------------------------------------
.subckt colload COL IBOUT0 IBOUT1 IBOUT2 IBOUT3 VDD VSS

* Arrays of the unit carry the kit's mult with m, so that their mismatch
* scales with the array's area rather than repeating one unit's draw.

* ---------------------------------------------------------------------------
* beta multiplier
* ---------------------------------------------------------------------------
* NMOS pair in weak to moderate inversion, so the current follows n UT ln(K) / R
XMP1    VBN   VP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4   as=1.2  ad=1.2  ps=8.6  pd=8.6   ; long for supply rejection
XMP2    VP    VP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4   as=1.2  ad=1.2  ps=8.6  pd=8.6
XMN1    VBN   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=2 m=2  ; unit of every mirror
XMN2    VP    VBN   NR    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=8 m=8  ; K = 4
XR1     NR    VSS   VSS         sky130_fd_pr__res_high_po    w=0.69 l=115                                    ; sets 1 uA

* ---------------------------------------------------------------------------
* start-up
* ---------------------------------------------------------------------------
* KICK is lifted by the supply ramp through CS1 and held by the weak pull-up while VP is low.
* The pull-up copies about 1/50 of the bias and is the only static current once the bias runs.
XMS2    KICK  VP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20   as=0.13 ad=0.13 ps=1.5  pd=1.5   ; weak pull-up
XMS3    KICK  VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   ; wins once VBN is up
XMS1    VP    KICK  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   as=0.13 ad=0.13 ps=1.5  pd=1.5   ; pulls the PMOS gates down
XCS1    VDD   KICK              sky130_fd_pr__cap_mim_m3_1   w=5    l=5                                      ; ten times KICK's own load

* ---------------------------------------------------------------------------
* cascode bias
* ---------------------------------------------------------------------------
XMP3    VBC   VP    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4   as=0.6  ad=0.6  ps=4.6  pd=4.6   ; 0.5 uA
XMC1    VBC   VBC   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=8   as=0.6  ad=0.6  ps=4.6  pd=4.6   ; sets 0.25 V on the sink

* ---------------------------------------------------------------------------
* column sink
* ---------------------------------------------------------------------------
XMK1    COL   VBC   NK    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=10 m=10
XMK2    NK    VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=21 m=21 ; 10.5 uA so that ss_cold keeps 7 uA

* ---------------------------------------------------------------------------
* bias outputs
* ---------------------------------------------------------------------------
XMO0C   IBOUT0 VBC  NO0   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   as=1.2  ad=1.2  ps=8.6  pd=8.6
XMO0    NO0   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=2 m=2
XMO1C   IBOUT1 VBC  NO1   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   as=1.2  ad=1.2  ps=8.6  pd=8.6
XMO1    NO1   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=2 m=2
XMO2C   IBOUT2 VBC  NO2   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   as=1.2  ad=1.2  ps=8.6  pd=8.6
XMO2    NO2   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=2 m=2
XMO3C   IBOUT3 VBC  NO3   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   as=1.2  ad=1.2  ps=8.6  pd=8.6
XMO3    NO3   VBN   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   as=1.2  ad=1.2  ps=8.6  pd=8.6   mult=2 m=2

.ends colload
