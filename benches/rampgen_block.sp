rampgen block bench
* ---------------------------------------------------------------------------
* rampgen_block.sp  segmented reset-gate edges and supply current
* ---------------------------------------------------------------------------
.include design/rampgen.spice
.include design/colload.spice
.include design/levelshift.spice
.option num_threads=1 method=gear

* ---------------------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------------------
VSUP    VDD      0        {vdd}
VMEAS   VDD      VDDR     0
VLOGIC  VDDL     0        {vdd_logic}
VCOL    COLS     0        1.4
RCOL    COLS     COL      1k
CCOL    COL      0        2p
XBIAS   COL VDD IBIAS VDD VDD VDD 0 colload

* ---------------------------------------------------------------------------
* held reset level and replica
* ---------------------------------------------------------------------------
* REF is the OTA's held node: 30 pF, refreshed through the replica from the OTA
* output. VREFPIN reads the charge that the ramp generator itself takes from it,
* and VREPD and VREPS the channel charge that the replica releases.
VREFS   REFS     0        1.55
RREF    REFS     REF      10Meg
XHOLD   REF      0        sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=16
VREFPIN REF      REFPIN   0
VOTA    OTAS     0        1.55
ROTA    OTAS     OTA      2k
COTA    OTA      0        2p
VREPD   OTA      REPD     0
VREPS   REF      REPS     0
XREP    REPD OUT REPS 0   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.06 ad=0.06 ps=0.71 pd=0.71 mult=6000 m=6000
CLINE   OUT      0        2.3p

* RAMP's wiring over the drawn replica, from its extraction
CWRAMP  OUT      0        0.91p
CWRAMPB OUT      REF      0.34p

* ---------------------------------------------------------------------------
* controls
* ---------------------------------------------------------------------------
* Every change of speed is followed by a priming reset of 3 us, as at a frame start.
* Edges with OFF held low: 6 us from 3 us, 1 us from 14 us. Rows for the supply
* current: 6 us from 26 us (10.6 us), 1 us from 42 us (4.8 us), each with OFF in
* the last clock of its ramp phase.
VINL    INL      0        PWL(0 {vdd_logic} 3u {vdd_logic} 3.001u 0 11u 0 11.001u {vdd_logic} 14u {vdd_logic} 14.001u 0
+                             17u 0 17.001u {vdd_logic} 20u {vdd_logic} 20.001u 0
+                             26u 0 26.001u {vdd_logic} 27u {vdd_logic} 27.001u 0
+                             37u 0 37.001u {vdd_logic} 40u {vdd_logic} 40.001u 0
+                             42u 0 42.001u {vdd_logic} 43u {vdd_logic} 43.001u 0)
VSLOWL  SLOWL    0        PWL(0 {vdd_logic} 10.5u {vdd_logic} 10.501u 0 16.5u 0 16.501u {vdd_logic}
+                             36.7u {vdd_logic} 36.701u 0)
VOFFL   OFFL     0        PWL(0 0 10u 0 10.001u {vdd_logic} 10.02u {vdd_logic} 10.021u 0
+                             16u 0 16.001u {vdd_logic} 16.02u {vdd_logic} 16.021u 0
+                             25u 0 25.001u {vdd_logic} 25.02u {vdd_logic} 25.021u 0
+                             33.98u 0 33.981u {vdd_logic} 34u {vdd_logic} 34.001u 0
+                             41.18u 0 41.181u {vdd_logic} 41.2u {vdd_logic} 41.201u 0
+                             44.18u 0 44.181u {vdd_logic} 44.2u {vdd_logic} 44.201u 0)
RINL    INL      INR      1k
RSLOWL  SLOWL    SLOWR    1k
ROFFL   OFFL     OFFR     1k
XLIN    INR    IN    INX    VDDL VDD 0 levelshift
XLSLOW  SLOWR  SLOW  SLOWX  VDDL VDD 0 levelshift
XLOFF   OFFR   OFF   OFFX   VDDL VDD 0 levelshift
CWIN    IN       0        10f
CWSLOW  SLOW     0        10f
CWOFF   OFF      0        10f

XDUT    IN SLOW OFF OUT IBIAS REFPIN VDDR 0 rampgen

* ---------------------------------------------------------------------------
* second generator with B at 0.2 V, as after power-up
* ---------------------------------------------------------------------------
VREF0   REF0     0        0.2
XREP0   REF0 OUT0 REF0 0  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 as=0.06 ad=0.06 ps=0.71 pd=0.71 mult=6000 m=6000
CLINE0  OUT0     0        2.3p
VCOL0   COL0     0        1.4
XBIAS0  COL0 VDD IBIAS0 VDD VDD VDD 0 colload
XDUT0   IN SLOW OFF OUT0 IBIAS0 REF0 VDD 0 rampgen

.tran 1n 46.8u 0 5n

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(vdd) v(out) v(in) v(ref) v(out0) v(xdut.top) v(xdut.ze) v(xdut.late) i(vmeas) i(vrefpin) i(vrepd) i(vreps)
run

let supply = v(vdd)[0]
let half   = 0.5*supply
let low    = 0.01*supply
let tenth  = 0.1*supply

* The window starts where TOP falls and ends where ZE starts to rise. ZE is read at a
* tenth of VDD because the latch clears, and the bottom starts, before ZE reaches half.

* 6 us edge
meas tran t_fall_6us   when v(in)=$&half fall=1 td=2u
let t_before_6us = t_fall_6us - 5n
meas tran high_6us find v(out) at=$&t_before_6us
let level_6us = 0.99*high_6us
meas tran t_start_6us  when v(out)=$&level_6us fall=1 td=$&t_fall_6us
meas tran t_window_6us when v(xdut.top)=$&half fall=1 td=$&t_fall_6us
meas tran t_bottom_6us when v(xdut.ze)=$&tenth rise=1 td=$&t_fall_6us
meas tran t_end_6us    when v(out)=$&low fall=1 td=$&t_fall_6us
meas tran v_window_6us find v(out) at=$&t_window_6us
meas tran v_bottom_6us find v(out) at=$&t_bottom_6us
meas tran ref_6us      find v(ref) at=$&t_window_6us
meas tran q_ref_6us    integ i(vrefpin) from=$&t_fall_6us to=$&t_end_6us
meas tran q_rd_6us     integ i(vrepd) from=$&t_start_6us to=$&t_window_6us
meas tran q_rs_6us     integ i(vreps) from=$&t_start_6us to=$&t_window_6us
let edge_6us_us          = (t_end_6us - t_start_6us)*1e6
let top_6us_us           = (t_window_6us - t_start_6us)*1e6
let window_6us_us        = (t_bottom_6us - t_window_6us)*1e6
let bottom_6us_us        = (t_end_6us - t_bottom_6us)*1e6
let top_6us_vpus         = (high_6us - v_window_6us)/top_6us_us
let window_6us_vpus      = (v_window_6us - v_bottom_6us)/window_6us_us
let bottom_6us_vpus      = (v_bottom_6us - low)/bottom_6us_us
let high_6us_ref_v       = high_6us - ref_6us
let window_start_6us_v   = v_window_6us - ref_6us
let window_end_6us_v     = v_bottom_6us - ref_6us
let ref_shift_6us_uv     = q_ref_6us/30p*1e6
let top_charge_6us_pc    = (q_rd_6us + q_rs_6us)*1e12

* 1 us edge
meas tran t_fall_1us   when v(in)=$&half fall=1 td=13.5u
let t_before_1us = t_fall_1us - 5n
meas tran high_1us find v(out) at=$&t_before_1us
let level_1us = 0.99*high_1us
meas tran t_start_1us  when v(out)=$&level_1us fall=1 td=$&t_fall_1us
meas tran t_window_1us when v(xdut.top)=$&half fall=1 td=$&t_fall_1us
meas tran t_bottom_1us when v(xdut.ze)=$&tenth rise=1 td=$&t_fall_1us
meas tran t_end_1us    when v(out)=$&low fall=1 td=$&t_fall_1us
meas tran v_window_1us find v(out) at=$&t_window_1us
meas tran v_bottom_1us find v(out) at=$&t_bottom_1us
meas tran ref_1us      find v(ref) at=$&t_window_1us
meas tran q_ref_1us    integ i(vrefpin) from=$&t_fall_1us to=$&t_end_1us
meas tran q_rd_1us     integ i(vrepd) from=$&t_start_1us to=$&t_window_1us
meas tran q_rs_1us     integ i(vreps) from=$&t_start_1us to=$&t_window_1us
let edge_1us_us          = (t_end_1us - t_start_1us)*1e6
let top_1us_us           = (t_window_1us - t_start_1us)*1e6
let window_1us_us        = (t_bottom_1us - t_window_1us)*1e6
let bottom_1us_us        = (t_end_1us - t_bottom_1us)*1e6
let top_1us_vpus         = (high_1us - v_window_1us)/top_1us_us
let window_1us_vpus      = (v_window_1us - v_bottom_1us)/window_1us_us
let bottom_1us_vpus      = (v_bottom_1us - low)/bottom_1us_us
let high_1us_ref_v       = high_1us - ref_1us
let window_start_1us_v   = v_window_1us - ref_1us
let window_end_1us_v     = v_bottom_1us - ref_1us
let ref_shift_1us_uv     = q_ref_1us/30p*1e6
let top_charge_1us_pc    = (q_rd_1us + q_rs_1us)*1e12

* pull-up, IN rising to 90% of the high level
meas tran t_rise_in when v(in)=$&half rise=1 td=25.9u
meas tran high_row  find v(out) at=26.99u
let level = 0.9*high_row
meas tran t_rise_out when v(out)=$&level rise=1 td=$&t_rise_in
let rise_ns = (t_rise_out - t_rise_in)*1e9

* supply current over one row of each speed
* reset phases of the 6 us row: RST at VDD, then the second level from LATE
let t_late_in = -1
let t_late    = -1
meas tran t_late_in   when v(in)=$&half rise=1 td=25.9u
meas tran t_late      when v(xdut.late)=$&half rise=1 td=$&t_late_in
meas tran reset_peak  max v(out) from=26u to=27u
let phase_a_ns          = (t_late - t_late_in)*1e9
let reset_peak_v        = reset_peak
if t_late_in < 0 or t_late < 0
  let phase_a_ns = nan
end

* second level with B at 0.2 V
meas tran high_ref0_v find v(out0) at=$&t_before_6us

meas tran i_6us avg i(vmeas) from=26u to=36.6u
meas tran i_1us avg i(vmeas) from=42u to=46.8u
let isupply_6us_ua = i_6us*1e6
let isupply_1us_ua = i_1us*1e6
let power_6us_uw   = i_6us*supply*1e6
let power_1us_uw   = i_1us*supply*1e6

echo "edge_6us_us = $&edge_6us_us"
echo "top_6us_us = $&top_6us_us"
echo "window_6us_us = $&window_6us_us"
echo "bottom_6us_us = $&bottom_6us_us"
echo "top_6us_vpus = $&top_6us_vpus"
echo "window_6us_vpus = $&window_6us_vpus"
echo "bottom_6us_vpus = $&bottom_6us_vpus"
echo "high_6us_ref_v = $&high_6us_ref_v"
echo "window_start_6us_v = $&window_start_6us_v"
echo "window_end_6us_v = $&window_end_6us_v"
echo "ref_shift_6us_uv = $&ref_shift_6us_uv"
echo "top_charge_6us_pc = $&top_charge_6us_pc"
echo "edge_1us_us = $&edge_1us_us"
echo "top_1us_us = $&top_1us_us"
echo "window_1us_us = $&window_1us_us"
echo "bottom_1us_us = $&bottom_1us_us"
echo "top_1us_vpus = $&top_1us_vpus"
echo "window_1us_vpus = $&window_1us_vpus"
echo "bottom_1us_vpus = $&bottom_1us_vpus"
echo "high_1us_ref_v = $&high_1us_ref_v"
echo "window_start_1us_v = $&window_start_1us_v"
echo "window_end_1us_v = $&window_end_1us_v"
echo "ref_shift_1us_uv = $&ref_shift_1us_uv"
echo "top_charge_1us_pc = $&top_charge_1us_pc"
echo "phase_a_ns = $&phase_a_ns"
echo "reset_peak_v = $&reset_peak_v"
echo "high_ref0_v = $&high_ref0_v"
echo "rise_ns = $&rise_ns"
echo "isupply_6us_ua = $&isupply_6us_ua"
echo "isupply_1us_ua = $&isupply_1us_ua"
echo "power_6us_uw = $&power_6us_uw"
echo "power_1us_uw = $&power_1us_uw"
.endc

.end
