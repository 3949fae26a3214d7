* area_garbled.spice  a width that is not a number
.subckt bad A VSS
XM1  A  A  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=four l=0.5
.ends bad
