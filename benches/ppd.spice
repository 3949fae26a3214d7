* ---------------------------------------------------------------------------
* ppd.spice  pinned-photodiode bench model
* ---------------------------------------------------------------------------
* The well holds charge on cpd below the pinning voltage and little above it,
* so a transfer through M2 empties it nearly completely. Above the pin the
* node is held by a clamp diode to the pinning level, because the empty
* well cannot rise further and the gate overlaps of M2 and M5 would
* otherwise throw its small capacitance volts beyond the rails.
* The photocurrent is the bench's own source on PD.

.subckt ppd PD VSS cpd=10f vpin=1.0 cempty=0.1f
Cwell   PD    VSS  q='v(PD) < vpin ? cpd*(v(PD)-vpin) : cempty*(v(PD)-vpin)'
Vpin    pin   VSS  {vpin}
Dclamp  PD    pin  dclamp
.model dclamp d(is=1e-18 n=1 cjo=0)
.ends ppd
