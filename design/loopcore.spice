* ---------------------------------------------------------------------------
* loopcore.spice  pixel, OTA, K1, K2 and column load
* ---------------------------------------------------------------------------
* The reset loop's core as drawn by layout/loopcore.py. Its wiring comes
* from the extracted layout, so this level holds devices only. COL, VRD and
* RST run the height of the column, so their 2 pF belong to the benches.
* RST is the selected row's reset line and RAMP the ramp generator's
* output, which the row driver passes to RST. The OTA's replica follows
* RAMP in every row.

.subckt loopcore VDD VSS VREF COL VRD PD PR TCK RST RAMP SEL K1 K1B K2 K2B
+                OTAEN OTAENB B IBRAMP IBSHS IBSHR

* ---------------------------------------------------------------------------
* blocks
* ---------------------------------------------------------------------------
xpixel   VDD  VRD  COL  PD  PR  TCK  RST  SEL  VSS          pixel5t
xota     VREF COL  OTAOUT  RAMP  B  IBOTA  OTAEN  OTAENB  VDD  VSS  ota
xk1      OTAOUT  VRD  K1  K1B  VDD  VSS                     tgate
xk2      VDD     VRD  K2  K2B  VDD  VSS                     tgate
xload    COL  IBOTA  IBRAMP  IBSHS  IBSHR  VDD  VSS         colload

.ends loopcore
