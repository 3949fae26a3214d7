colload block bench
* ---------------------------------------------------------------------------
* colload_block.sp  column sink and bias outputs
* ---------------------------------------------------------------------------
.include design/colload.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* supply and loads
* ---------------------------------------------------------------------------
VSUP    VDD      0        {vdd}
VBIAS   VDD      VDDC     0
VCOL    COLSRC   0        1.4
RCOL    COLSRC   COLM     1k
VMEAS   COLM     COL      0

* Each output feeds the diode-connected PMOS that every block places on its IBIAS pin.
XL0     IB0      IB0      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
XL1     IB1      IB1      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
XL2     IB2      IB2      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
XL3     IB3      IB3      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
VM0     IB0      IBM0     0
VM1     IB1      IBM1     0
VM2     IB2      IBM2     0
VM3     IB3      IBM3     0
CCOL    COL      0        2p

XDUT    COL IBM0 IBM1 IBM2 IBM3 VDDC 0 colload

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
op
let isink_hi = i(vmeas)*1e6
let out0     = i(vm0)*1e6
let out1     = i(vm1)*1e6
let out2     = i(vm2)*1e6
let out3     = i(vm3)*1e6
let ibias    = i(vbias)*1e6
let vpin     = v(ib0)
echo "isink_ua = $&isink_hi"
echo "ibout0_ua = $&out0"
echo "ibout1_ua = $&out1"
echo "ibout2_ua = $&out2"
echo "ibout3_ua = $&out3"
echo "ibias_total_ua = $&ibias"
echo "ibias_pin_v = $&vpin"
set threshold = $&isink_hi

alter vcol dc=0.6
op
let isink_lo = i(vmeas)*1e6
echo "isink_0v6_ua = $&isink_lo"

* lowest column level that keeps 95% of the current at 1.4 V
dc vcol 0 1.6 0.005
let isweep = i(vmeas)*1e6/$threshold
meas dc col_min_v when isweep=0.95 rise=1
echo "col_min_v = $&col_min_v"
.endc

.end
