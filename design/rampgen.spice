* ---------------------------------------------------------------------------
* rampgen.spice  reset-gate ramp driver with sensed window
* ---------------------------------------------------------------------------
.subckt rampgen IN SLOW OFF OUT IBIAS REF VDD VSS

* ---------------------------------------------------------------------------
* enable latch
* ---------------------------------------------------------------------------
* Set by IN at the hard reset, cleared once RST passes the window's end (BOT) or by
* OFF. Everything that draws static current runs only while ONB is low, and the
* keeper then takes RST to 0 V as the bottom segment. IN overrides BOT, which is
* high at the start of every reset.
XMLP1   NL1   OFF   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1  pd=3.1
XMLP5   NL3   BOT   NL1   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1  pd=3.1
XMLP2   ON    ONB   NL3   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1  pd=3.1
XMLN1   ON    OFF   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLN5   ON    BOT   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLN2   ON    ONB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLP3   NL2   IN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMLP4   ONB   ON    NL2   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMLN3   ONB   IN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLN4   ONB   ON    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLP6   EN    ONB   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMLN6   EN    ONB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5

* ---------------------------------------------------------------------------
* control inverters
* ---------------------------------------------------------------------------
XMPI1   INB   IN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNI1   INB   IN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPI2   SLOWB SLOW  VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNI2   SLOWB SLOW  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5

* ---------------------------------------------------------------------------
* bias
* ---------------------------------------------------------------------------
* IBIAS is disconnected and PB pulled to VDD while the latch is clear.
XMPB    PB    PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4  ; 0.25 uA units
XMPBS   PB    ONB   IBIAS VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPBU   PB    EN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPX    NX    PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNX    NX    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=3 m=3  ; leg unit, 83 nA

* NX carries about 0.5 pF of mirror gates. During the reset four times its current
* flows into four times its diode, at the same density, so it settles within the
* reset and does not move when the extra branch opens.
XMPXF   NPF   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4
XMPXS   NX    INB   NPF   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNXS   NX    IN    NXF   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNXF   NXF   NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=12 m=12

* ---------------------------------------------------------------------------
* window reference
* ---------------------------------------------------------------------------
* The amplifier drives the gates of six M1-sized fingers so that their source sits at
* REF while they carry the trip current, so VHI is the RST level at which M1 passes
* that current with FD at the last reset level. REF sees only a gate. The chain puts
* the clamp level VCL above VHI and the window's end VLO below it, both as a bias
* current times a poly resistor, so the widths are proportional to absolute temperature.
XMOTS   NOS   EN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOT    NOT   NX    NOS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=3 m=3
XMOA    NOA   REF   NOT   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOB    VHI   SF    NOT   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOLA   NOA   NOA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOAU   NOA   EN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMOLB   VHI   NOA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHI    VHI   VSS               sky130_fd_pr__cap_mim_m3_1   w=16   l=16                                   ; dominant pole, holds VHI between rows

XMSEN   VDD   VHI   SF    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.06 ad=0.06 ps=0.71 pd=0.71 mult=6 m=6
XMTR1   SF    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  as=0.13 ad=0.13 ps=1.5  pd=1.5  mult=5 m=5   ; 6 us trip, about 35 nA
XMTRS   SF    SLOWB NTR   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMTR2   NTR   NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   as=0.13 ad=0.13 ps=1.5  pd=1.5  mult=3 m=3   ; 1 us trip

* VHI, VCL and VLO are held on their capacitors while the chain is off, so they need
* not settle through the resistors at every reset. The capacitors also take the kick
* of the comparator tails when RST moves fast.
XMCP    VCR   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2
XMCPS   VCL   ONB   VCR   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XRC     VCR   VHM   VSS         sky130_fd_pr__res_high_po    w=0.35 l=900                                  ; top segment, 0.45 V
XMHS    VHI   ONB   VHM   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XRW     VHM   VLR   VSS         sky130_fd_pr__res_high_po    w=0.35 l=690                                  ; window, 0.375 V with the comparators' lag
XMCNS   VLO   ONB   VLR   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMCN    VLR   NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=6 m=6
XCCL    VCL   VSS               sky130_fd_pr__cap_mim_m3_1   w=10   l=10
XCLO    VLO   VSS               sky130_fd_pr__cap_mim_m3_1   w=16   l=16

* ---------------------------------------------------------------------------
* comparators
* ---------------------------------------------------------------------------
* ZS and ZE go high once OUT falls below VHI and VLO. ZC goes high once OUT rises above
* VCL. The clamp comparator runs only during the reset, at four times the current,
* because the pull-up's overshoot is its delay times the slew.
XMST    NST   NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4
XMSA    NSA   OUT   NST   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSB    YS    VHI   NST   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSLA   NSA   NSA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSLB   YS    NSA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSP    ZS    YS    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSN    ZS    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58

XMET    NET   NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4
XMEA    NEA   OUT   NET   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMEB    YE    VLO   NET   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMELA   NEA   NEA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMELB   YE    NEA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMEP    ZE    YE    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMEN    ZE    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58

XMCS    NCS   IN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCT    NCT   NX    NCS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   as=1.16 ad=1.16 ps=8.58 pd=8.58
XMCA    NCA   VCL   NCT   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCB    YC    OUT   NCT   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMCLA   NCA   NCA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCLB   YC    NCA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCP2   ZC    YC    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCN2   ZC    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMCR    ZC    INB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5               ; pull-up enabled at the next reset

* segment enables
XMPT    TOP   ZS    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNT    TOP   ZS    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPE1   ZEB   ZE    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNE1   ZEB   ZE    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPE2   BOT   ZEB   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNE2   BOT   ZEB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5

* ---------------------------------------------------------------------------
* pull-up, clamp and pull-downs
* ---------------------------------------------------------------------------
* The follower takes RST to about VDD minus a threshold in a few ns. The mirrored
* source takes it on to VCL and stops when ZC rises.
XMPF    VDD   IN    OUT   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPU    NPU   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=1   as=1.16 ad=1.16 ps=8.58 pd=8.58  mult=8 m=8   ; about 40 uA
XMPUC   NPC   ZC    NPU   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPUS   OUT   INB   NPC   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMOFF   OUT   OFF   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 as=2.9  ad=2.9  ps=20.58 pd=20.58 ; 2 V to 10 mV within one clock
XMBOT   OUT   ONB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58              ; bottom segment, then holds RST low

* ---------------------------------------------------------------------------
* ramp legs
* ---------------------------------------------------------------------------
* Window legs are NX units and the top leg a shorter unit, whose ratio to NX need not
* be exact. The bottom segment is XMBOT, once the latch has cleared.
XMSW    OUT   INB   N1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 as=2.9  ad=2.9  ps=20.58 pd=20.58
XMW6    N1    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4   ; 6 us window
XMSS    N1    SLOWB N2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMW1    N2    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=25 m=25 ; 1 us window, with XMW6
XMST1   N1    TOP   N3    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMTOP   N3    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=17 m=17 ; top, about 2.7 V/us

.ends rampgen
