* ---------------------------------------------------------------------------
* ppd.spice  pinned-photodiode bench model
* ---------------------------------------------------------------------------
* The well holds charge on cpd below the pinning voltage and little above it,
* and the pin sits below the lowest FD level of a 600 mV signal (about 0.85 V),
* so a transfer through M2 empties it nearly completely. Above the pin the
* empty well is a small capacitance, kept from being thrown beyond the
* rails by the gate overlaps of M2 and M5 by a clamp diode to vclamp. The
* clamp sits above FD's and PD's working levels, because a clamp at the pin
* drained FD through M2 during TCK (235 to 457 mV at tt and ff_hot).
* The photocurrent is the bench's own source on PD.

.subckt ppd PD VSS cpd=10f vpin=0.6 cempty=0.1f vclamp=3.0
Cwell   PD    VSS  q='v(PD) < vpin ? cpd*(v(PD)-vpin) : cempty*(v(PD)-vpin)'
Vclamp  top   VSS  {vclamp}
Dclamp  PD    top  dclamp
.model dclamp d(is=1e-18 n=1 cjo=0)
.ends ppd
