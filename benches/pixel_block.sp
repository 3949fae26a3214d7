pixel_block: FD capacitance, follower gain and charge transfer of the pixel
* ---------------------------------------------------------------------------
* pixel_block.sp  pixel with the column load and the PPD model
* ---------------------------------------------------------------------------

.include benches/ppd.spice
.include design/colload.spice

VDD      vdd     0  {vdd}
VRD      vrd     0  1.35
VSEL     sel     0  {vdd}
VRST     rst_s   0  PWL(0 {vdd} 1u {vdd} 1.005u 0)
RRST     rst_s   rst   1k
VPR      pr_s    0  PWL(0 0 0.2u 0 0.205u {vdd} 0.7u {vdd} 0.705u 0)
RPR      pr_s    pr    1k
VTCK     tck_s   0  PWL(0 0 4u 0 4.005u {vdd} 5u {vdd} 5.005u 0)
RTCK     tck_s   tck   1k
* 0.96 fC of photocharge between PR and TCK, about 200 mV on FD
IPHOTO   pd      0  PWL(0 0 1u 0 1.001u 1.2n 1.8u 1.2n 1.801u 0)
CCOL     col     0  2p
xppd     pd      0  ppd
xpix     vdd vrd col pd pr tck rst sel 0  pixel5t

* column load, its bias outputs into the diodes that the blocks place on IBIAS
xload    col ib0 ib1 ib2 ib3 vdd 0  colload
xl0      ib0  ib0  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
xl1      ib1  ib1  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
xl2      ib2  ib2  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6
xl3      ib3  ib3  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 as=0.6 ad=0.6 ps=4.6 pd=4.6

* AC charge into FD for C_FD
IFD      0  xpix.fd  dc 0 ac 1

.option reltol=1e-4 gmin=1e-15
.control
set num_threads=1
tran 2n 6u
meas tran fd_before find v(xpix.fd) at=3.9u
meas tran fd_after  find v(xpix.fd) at=5.9u
meas tran col_before find v(col) at=3.9u
meas tran col_after  find v(col) at=5.9u
let fd_step_mv = 1000 * (fd_before - fd_after)
let follower_gain = (col_before - col_after) / (fd_before - fd_after)
echo "fd_step_mv = $&fd_step_mv"
echo "follower_gain = $&follower_gain"
alter vrst dc = 0
alter vrst pwl = [ 0 0 1 0 ]
op
ac lin 1 1meg 1meg
let cfd_ff = 1e15 * imag(1 / v(xpix.fd)) / (2 * pi * 1e6)
echo "cfd_ff = $&cfd_ff"
.endc
.end
