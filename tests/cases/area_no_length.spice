* area_no_length.spice  a transistor without its length
.subckt short A VSS
XM1  A  A  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1
.ends short
