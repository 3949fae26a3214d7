* ---------------------------------------------------------------------------
* loopcore_fixture.spice  loop core as the column drives and loads it
* ---------------------------------------------------------------------------
* Shared by the offset, noise and stability benches. Control inputs ending
* in S are 1.8 V logic sources, each seen through the sequencer's 1 kOhm
* and a level shifter, as in the column. RST is the pixel's reset gate and
* RAMP the replica's, so that a bench can shift one against the other.
* Wire loads follow the column level and are estimates.

.subckt fixture_core VDD VDDL VSS VREF COL VRD RST RAMP B IBRAMP K1S K2S SELS OTAENS

* ---------------------------------------------------------------------------
* loop core
* ---------------------------------------------------------------------------
* PR and TCK stay low and the photodiode is empty, as during a row's reset.
xcore    VDD VSS VREF COL VRD PD VSS VSS RST RAMP SEL K1 K1B K2 K2B
+        OTAEN OTAENB B IBRAMP IBSHS IBSHR                    loopcore
xppd     PD   VSS                                             ppd

* ---------------------------------------------------------------------------
* level shifters and the sequencer's output resistance
* ---------------------------------------------------------------------------
rk1      K1S     K1L     1k
rk2      K2S     K2L     1k
rsel     SELS    SELL    1k
rotaen   OTAENS  OTAENL  1k
xlk1     K1L      K1      K1B      VDDL  VDD  VSS             levelshift
xlk2     K2L      K2      K2B      VDDL  VDD  VSS             levelshift
xlsel    SELL     SEL     SELB     VDDL  VDD  VSS             levelshift
xlotaen  OTAENL   OTAEN   OTAENB   VDDL  VDD  VSS             levelshift
xlshs    VSS      SHS     SHSB     VDDL  VDD  VSS             levelshift
xlshr    VSS      SHR     SHRB     VDDL  VDD  VSS             levelshift

* ---------------------------------------------------------------------------
* next stages: both sample-holds, off during the reset
* ---------------------------------------------------------------------------
xshs     COL  SHS  SHSB  OUTSIG  IBSHS  VDD  VSS              samplehold
xshr     COL  SHR  SHRB  OUTRST  IBSHR  VDD  VSS              samplehold
cosig    OUTSIG  VSS  0.2p
corst    OUTRST  VSS  0.2p

* ---------------------------------------------------------------------------
* lines that run the height of the column, and the selected row's RST
* ---------------------------------------------------------------------------
ccol     COL     VSS  2p
cvrd     VRD     VSS  2p
crst     RST     VSS  2.3p

* ---------------------------------------------------------------------------
* estimated wire loads
* ---------------------------------------------------------------------------
cwibshs  IBSHS   VSS  20f
cwibshr  IBSHR   VSS  20f
cwk1     K1      VSS  15f
cwk1b    K1B     VSS  15f
cwk2     K2      VSS  15f
cwk2b    K2B     VSS  15f
cwshs    SHS     VSS  10f
cwshsb   SHSB    VSS  10f
cwshr    SHR     VSS  10f
cwshrb   SHRB    VSS  10f
cwotaen  OTAEN   VSS  10f
cwotaenb OTAENB  VSS  10f
cwb      B       VSS  10f
cwibramp IBRAMP  VSS  20f

.ends fixture_core

* ---------------------------------------------------------------------------
* ramp generator with its three shifters
* ---------------------------------------------------------------------------
.subckt fixture_ramp VDD VDDL VSS RAMP IBRAMP B RSTCS SLOWS RSTOFFS

rrstc    RSTCS    RSTCL    1k
rslow    SLOWS    SLOWL    1k
rrstoff  RSTOFFS  RSTOFFL  1k
xlrstc   RSTCL    RSTC     RSTCB    VDDL  VDD  VSS            levelshift
xlslow   SLOWL    SLOW     SLOWB    VDDL  VDD  VSS            levelshift
xlrstoff RSTOFFL  RSTOFF   RSTOFFB  VDDL  VDD  VSS            levelshift
xramp    RSTC  SLOW  RSTOFF  RAMP  IBRAMP  B  VDD  VSS        rampgen

cwrstc   RSTC    VSS  10f
cwslow   SLOW    VSS  10f
cwrstoff RSTOFF  VSS  10f

.ends fixture_ramp

* ---------------------------------------------------------------------------
* ramp generator's bias input, where a bench drives RAMP itself
* ---------------------------------------------------------------------------
.subckt fixture_rampbias VDD IBRAMP
xpb      IBRAMP  IBRAMP  VDD  VDD  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
.ends fixture_rampbias
