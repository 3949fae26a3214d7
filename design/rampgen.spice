* ---------------------------------------------------------------------------
* rampgen.spice  reset-gate ramp driver with sensed window
* ---------------------------------------------------------------------------
.subckt rampgen IN SLOW OFF OUT IBIAS REF VDD VSS

* ---------------------------------------------------------------------------
* enable latch
* ---------------------------------------------------------------------------
* Set by IN at the hard reset, cleared once RST passes the window's end (BOT) or by
* OFF. Everything that draws static current runs only while ONB is low, and the
* keeper then takes RST to 0 V as the bottom segment. IN overrides BOT. The latch
* keeps its own light nodes and drives EN and ONB through inverters. Driving the
* load directly it flipped too slowly at sf and 85 C, BOT was reset before the
* latch had settled, and the latch set again.
XMLP1   NL1   OFF   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1  pd=3.1
XMLP5   NL3   BOT   NL1   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1  pd=3.1
XMLP2   ON    ONL   NL3   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1  pd=3.1
XMLN1   ON    OFF   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLN5   ON    BOT   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLN2   ON    ONL   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLP3   NL2   IN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMLP4   ONL   ON    NL2   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMLN3   ONL   IN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLN4   ONL   ON    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMLP6   EN    ONL   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 as=0.49 ad=0.49 ps=3.94 pd=3.94
XMLN6   EN    ONL   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMLP7   ONB   EN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 as=0.97 ad=0.97 ps=7.3  pd=7.3
XMLN7   ONB   EN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 as=0.49 ad=0.49 ps=3.94 pd=3.94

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
* While the latch is clear both diodes are opened and all mirror outputs are
* switched off, so PB and NX hold their levels on the mirror gates and the mirrors
* restart at their own currents. The NX diode runs at 1 uA, because the window legs'
* drains kick NX as RST rises. At 0.25 uA it had not recovered by the end of a 1 us
* reset at ss_cold, so VLO was sampled 30 to 45 mV low and the next 6 us edge ran
* 0.6 us longer than the first.
XMPB    PBD   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4  ; 0.25 uA units
XMPBD   PB    ONB   PBD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPBS   PBD   ONB   IBIAS VDD   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPX    NXP   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=4 m=4
XMPXS   NX    ONB   NXP   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNXS   NXD   EN    NX    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMNX    NXD   NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=20 m=20 ; leg unit, 50 nA

* ---------------------------------------------------------------------------
* window reference
* ---------------------------------------------------------------------------
* The amplifier drives the gates of six M1-sized fingers so that their source sits at
* REF while they carry the trip current, so VHI is the RST level at which M1 passes
* that current with FD at the last reset level. REF sees only a gate. The chain puts
* the window's end VLO below VHI as a bias current times a poly resistor, so the width
* is proportional to absolute temperature. The trip currents put each window's start
* 0.05 to 0.2 V above the RST level where M1 passes 1 GOhm, which leaves the loop time
* to recover from the top segment's charge before M1 turns off. All of it runs during
* the reset only, when REF is the new reset level. VHI and VLO are then held on their
* capacitors through the ramp, and the chain's ends float to VHI, so that closing the
* switches at the next reset moves VLO little.
XMOTS   NOS   IN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOT    NOT   NX    NOS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=20 m=20
XMOA    NOA   REF   NOT   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOB    VHI   SF    NOT   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMOLA   NOA   NOA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMOAU   NOA   IN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMOLB   VHI   NOA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   as=0.29 ad=0.29 ps=2.58 pd=2.58
XCHI    VHI   VSS               sky130_fd_pr__cap_mim_m3_1   w=16   l=16                                   ; dominant pole, then holds VHI

XMSEN   VDD   VHI   SF    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.06 ad=0.06 ps=0.71 pd=0.71 mult=6 m=6
XMTR1   SF    NX    NTS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  as=0.13 ad=0.13 ps=1.5  pd=1.5  mult=16 m=16 ; 6 us trip, about 70 nA
XMTRS   SF    SLOWB NTR   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMTR2   NTR   NX    NTS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  as=0.13 ad=0.13 ps=1.5  pd=1.5  mult=8 m=8   ; 1 us trip, about 100 nA with XMTR1
XMTRE   NTS   IN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5

XMCP    VCP   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2
XMCPE   VHI   INB   VCP   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XRW     VHI   VLR   VSS         sky130_fd_pr__res_high_po    w=0.35 l=730                                  ; window, 0.375 V with the comparators' lag
XMCNS   VLO   INB   VLR   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMCNE   VLR   IN    NCN   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMCN    NCN   NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=10 m=10
XCLO    VLO   VSS               sky130_fd_pr__cap_mim_m3_1   w=7    l=7

* ---------------------------------------------------------------------------
* comparators
* ---------------------------------------------------------------------------
* ZS and ZE go high once OUT falls below VHI and VLO. They are held low while idle,
* so they never need to fall through their weak sinks. Both run through the reset as
* well, because one woken only at the ramp's start answered after 75 ns.
XMSTS   NSS   EN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMST    NST   NX    NSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=7 m=7
XMSA    NSA   OUT   NST   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSB    YS    VHI   NST   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMSLA   NSA   NSA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSLB   YS    NSA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSP    ZS    YS    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSN    ZS    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSD    ZS    ONB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMSYU   YS    EN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5

XMETS   NES   EN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMET    NET   NX    NES   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=7 m=7
XMEA    NEA   OUT   NET   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMEB    YE    VLO   NET   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58
XMELA   NEA   NEA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMELB   YE    NEA   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMEP    ZE    YE    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMEN    ZE    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMED    ZE    ONB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMEYU   YE    EN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5

* segment enables
XMPT    NTG   ZS    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1  pd=3.1
XMPT2   TOP   IN    NTG   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 as=0.37 ad=0.37 ps=3.1  pd=3.1
XMNT    TOP   ZS    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMNT2   TOP   IN    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPE1   ZEB   ZE    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNE1   ZEB   ZE    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPE2   BOT   ZEB   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNE2   BOT   ZEB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5

* ---------------------------------------------------------------------------
* pull-up and pull-downs
* ---------------------------------------------------------------------------
* The reset has two phases. RST first goes to VDD, so M1 and the replica are fully on
* whatever B holds. After 0.2 to 0.8 us (LATE) the follower XMPD takes it down to
* about 0.1 V above VHI (B + 0.9 V at tt), and a source about 1 uA stronger than the
* legs holds it there. The replica's channel charge is then released inside the reset,
* where the loop has time to put it back, and the top segment is short. XMPR shifts VHI
* down by about the VSG that XMPD adds back, so the level keeps to VHI over temperature.
* A high level set from B alone (about B + 0.9 V) locked the column while B was still
* low after power-up. XMPD2 stops the follower at an NMOS VGS plus a PMOS VSG (about
* 1.9 V) whatever VDN reads, so with B near 0 V, or the window reference not yet
* settled, the replica stays fully on. After a cold start the window reference settles
* only after LATE, so the first reset of a frame ends near that floor. The priming row
* takes that reset.
XMPTM   NTM   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2   ; 0.5 uA
XMPTR   TMR   INB   NTM   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMNTR   TMR   INB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XCTM    TMR   VSS               sky130_fd_pr__cap_mim_m3_1   w=9    l=9                                    ; about 0.37 us at tt
XMPL1   LATEB TMR   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   as=0.13 ad=0.13 ps=1.5  pd=1.5              ; long, TMR crosses slowly
XMNL1   LATEB TMR   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPL2   LATE  LATEB VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNL2   LATE  LATEB VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPN1   PUB   IN    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMPN2   PUB   LATEB VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNN1   PUB   IN    NPN   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3
XMNN2   NPN   LATEB VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 as=0.25 ad=0.25 ps=2.3  pd=2.3

XMPUS   OUT   PUB   VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=10   l=0.5 as=2.9  ad=2.9  ps=20.58 pd=20.58 ; RST line to VDD in about 15 ns
XMPR    VDN   VDN   VHI   VHI   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.75 as=0.13 ad=0.13 ps=1.5  pd=1.5              ; VHI less a PMOS VSG, own well
XMNRS   VDN   IN    NRS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMNR    NRS   NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58              ; 50 nA
XMPD    NPX   VDN   OUT   OUT   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58              ; own well on RST
XMPD2   NPD   NFL   NPX   NPX   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58              ; floor, own well
XMND    NPD   LATE  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMPFL   NFP   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPFS   NFL   ONB   NFP   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMNFL   NFL   NFL   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58              ; floor, about 1.9 V on RST
XMPH6   NHA   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=6 m=6   ; 1.5 uA, legs draw 0.45 uA
XMPH1   NHB   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=14 m=14 ; 3.5 uA more, legs draw 2.9 uA at 1 us
XMPHW   NHA   SLOW  NHB   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPHS   OUT   LATEB NHA   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMOFF   OUT   OFF   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 as=2.9  ad=2.9  ps=20.58 pd=20.58 ; 2 V to 10 mV within one clock
XMBOT   OUT   ONB   VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=3 m=3   ; bottom segment, then holds RST low

* ---------------------------------------------------------------------------
* ramp legs
* ---------------------------------------------------------------------------
* The window legs already run during the reset, through the cascode XMSW, and the
* pull-up supplies them. Switching them in when the ramp starts would lift their
* drains by about 0.8 V and kick NX through their overlap, which raised the first
* part of the 1 us window by a third. The top leg hangs on a diode of its own for
* the same reason, fed only during the reset and the top segment.
* The window legs are as weak as the edge times allow, because the freeze bandwidth
* is the slope over n U_T. The slowest edges at the corner crossings (ff, 85 C with
* high passives for 6 us, sf, 3.6 V, -40 C for 1 us) set them.
XMPC    NVP   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMPCS   NVC   ONB   NVP   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMDC1   NVC   NVC   NVC1  VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMDC2   NVC1  NVC1  VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSW    OUT   NVC   N1    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 as=2.9  ad=2.9  ps=20.58 pd=20.58
XMW6    N1    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=9 m=9   ; 6 us window
XMSS    N1    SLOWB N2    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMW1    N2    NX    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=49 m=49 ; 1 us window, with XMW6
XMST1   N1    TOP   N3    VSS   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XMTOP   N3    NT    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58 mult=22 m=22 ; top, about 2 V/us on the loop core
XMPTD   NTP   PB    VDD   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4   as=0.29 ad=0.29 ps=2.58 pd=2.58 mult=2 m=2
XMPTS   NTQ   ZS    NTP   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMPTE   NT    ONB   NTQ   VDD   sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 as=0.13 ad=0.13 ps=1.5  pd=1.5
XMNTD   NT    NT    VSS   VSS   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends rampgen
