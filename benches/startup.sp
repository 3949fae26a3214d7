bias start-up bench
* ---------------------------------------------------------------------------
* startup.sp  colload start-up on a supply ramp
* ---------------------------------------------------------------------------
.include design/colload.spice
.option num_threads=1

.param tramp = {ramp_us*1e-6}
.param tstop = {ramp_us*1e-6 + 40e-6}

* ---------------------------------------------------------------------------
* supply ramp
* ---------------------------------------------------------------------------
VSUP    SUPPLY   0        PWL(0 0 {tramp} {vdd})
RSUP    SUPPLY   VDD      10

* ---------------------------------------------------------------------------
* column line and bias loads
* ---------------------------------------------------------------------------
* A pixel follower holds the column line near 1.4 V, its gate rising with the supply.
VFD     FDSRC    0        PWL(0 0 {tramp} 1.55)
RFD     FDSRC    FD       1k
XSF     VDD      FD       COLP     0        sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 as=1.2 ad=1.2 ps=8.6 pd=8.6
CCOL    COLP     0        2p
VMEAS   COLP     COL      0

XL0     IB0      IB0      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
XL1     IB1      IB1      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
XL2     IB2      IB2      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
XL3     IB3      IB3      VDD      VDD      sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6

XDUT    COL IB0 IB1 IB2 IB3 VDD 0 colload

* Every node starts at 0 V, so only the start-up circuit can lift the bias out of its zero state.
.tran 10n {tstop} uic

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(supply) i(vmeas)
run

let isink  = i(vmeas)
let last   = length(time) - 1
let tend   = time[last]
let tavg   = tend - 1e-6
let target = v(supply)[last]*0.9
meas tran t90 when v(vdd)=$&target rise=1
meas tran final avg isink from=$&tavg to=$&tend

* A bias that never started has no final current, so its delay is made huge.
if final < 2e-6
  let delay = 1e6
else
  let deviation = abs(isink/final - 1)
  meas tran tsettle when deviation=0.02 cross=last
  let delay = (tsettle - t90)*1e6
end
let final_ua = final*1e6
echo "final_ua = $&final_ua"
echo "delay_us = $&delay"
.endc

.end
