* ---------------------------------------------------------------------------
* column.spice  whole column: loop core, ramp, sample-holds, shifters
* ---------------------------------------------------------------------------
* Inputs ending in L are 1.8 V logic. RAMP, PR, TCK, SEL and SELB leave at
* 3.3 V for the row drivers and the rest of the row lines. RST is the reset
* line of the pixel drawn in the core. Wire loads between blocks are
* estimates. Each block group has its own 3.3 V port, so that a bench can
* read its supply current alone: VDDCORE (loop core), VDDRAMP (ramp
* generator), VDDSH (both sample-holds) and VDDLS (the shifters' 3.3 V side).

.subckt column VDDCORE VDDRAMP VDDSH VDDLS VDDL VSS VREF COL VRD PD RST RAMP
+              PR TCK SEL SELB OUTSIG OUTRST
+              PRL TCKL SELL RSTCL RSTOFFL K1L K2L SHSL SHRL SLOWL OTAENL

* ---------------------------------------------------------------------------
* loop core
* ---------------------------------------------------------------------------
xcore    VDDCORE VSS VREF COL VRD PD PR TCK RST RAMP SEL K1 K1B K2 K2B
+        OTAEN OTAENB B IBRAMP IBSHS IBSHR                    loopcore

* ---------------------------------------------------------------------------
* ramp generator and sample-holds
* ---------------------------------------------------------------------------
xramp    RSTC  SLOW  RSTOFF  RAMP  IBRAMP  B  VDDRAMP  VSS    rampgen
xshs     COL  SHS  SHSB  OUTSIG  IBSHS  VDDSH  VSS            samplehold
xshr     COL  SHR  SHRB  OUTRST  IBSHR  VDDSH  VSS            samplehold

* ---------------------------------------------------------------------------
* level shifters
* ---------------------------------------------------------------------------
xlpr     PRL      PR      PRB      VDDL  VDDLS  VSS           levelshift
xltck    TCKL     TCK     TCKB     VDDL  VDDLS  VSS           levelshift
xlsel    SELL     SEL     SELB     VDDL  VDDLS  VSS           levelshift
xlrstc   RSTCL    RSTC    RSTCB    VDDL  VDDLS  VSS           levelshift
xlrstoff RSTOFFL  RSTOFF  RSTOFFB  VDDL  VDDLS  VSS           levelshift
xlk1     K1L      K1      K1B      VDDL  VDDLS  VSS           levelshift
xlk2     K2L      K2      K2B      VDDL  VDDLS  VSS           levelshift
xlshs    SHSL     SHS     SHSB     VDDL  VDDLS  VSS           levelshift
xlshr    SHRL     SHR     SHRB     VDDL  VDDLS  VSS           levelshift
xlslow   SLOWL    SLOW    SLOWB    VDDL  VDDLS  VSS           levelshift
xlotaen  OTAENL   OTAEN   OTAENB   VDDL  VDDLS  VSS           levelshift

* ---------------------------------------------------------------------------
* estimated wire loads
* ---------------------------------------------------------------------------
cwibramp IBRAMP  VSS  20f
cwibshs  IBSHS   VSS  20f
cwibshr  IBSHR   VSS  20f
cwrstc   RSTC    VSS  10f
cwslow   SLOW    VSS  10f
cwrstoff RSTOFF  VSS  10f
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

.ends column
