sequencer_cosim: compiled sequencer in ngspice through d_cosim
* ----------------------------------------------------------------------------
* sequencer_cosim.sp   sequencer row timing through d_cosim
* ----------------------------------------------------------------------------

* logic supply, reference for the bridges
VDDL    vddl    0  {vdd_logic}

* 50 MHz clock rising at 5 ns, inputs change near its falling edges
VCLK    clk_a   0  PULSE(0 {vdd_logic} 5n 1n 1n 9n 20n)
VRESET  reset_a 0  PWL(0 0  95n 0  96n {vdd_logic})

* two frames
VFRAME  frame_a 0  PWL(0 0
+                      215n 0    216n {vdd_logic}    235n {vdd_logic}    236n 0
+                    15015n 0  15016n {vdd_logic}  15035n {vdd_logic}  15036n 0)
VEXPOSE expose_a 0 PWL(0 0
+                     1015n 0   1016n {vdd_logic}   1035n {vdd_logic}   1036n 0
+                    16015n 0  16016n {vdd_logic}  16035n {vdd_logic}  16036n 0)

* two rows a frame. The pulses at 415n (before TCK) and 5015n (inside a row)
* must be ignored.
VROW    row_a   0  PWL(0 0
+                      415n 0    416n {vdd_logic}    435n {vdd_logic}    436n 0
+                     2515n 0   2516n {vdd_logic}   2535n {vdd_logic}   2536n 0
+                     5015n 0   5016n {vdd_logic}   5035n {vdd_logic}   5036n 0
+                     8015n 0   8016n {vdd_logic}   8035n {vdd_logic}   8036n 0
+                    17515n 0  17516n {vdd_logic}  17535n {vdd_logic}  17536n 0
+                    29015n 0  29016n {vdd_logic}  29035n {vdd_logic}  29036n 0)

* frame 1 at SPEED=0 and frame 2 at SPEED=1. SPEED also toggles inside each
* frame, which must change nothing.
VSPEED  speed_a 0  PWL(0 0  9015n 0  9016n {vdd_logic}  25015n {vdd_logic}  25016n 0)

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

AIN  [clk_a reset_a frame_a expose_a row_a speed_a]
+    [clk reset_n frame_start expose_end row_start speed] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

* vector order is the packing of sequencer_cosim, most significant bit first
ASEQ [clk reset_n frame_start expose_end row_start speed]
+    [pr tck sel rstc rstoff k1 k2 shs shr slow row_done busy] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* unknown outputs come out at half rail
AOUT [pr tck sel rstc rstoff k1 k2 shs shr slow row_done busy]
+    [pr_a tck_a sel_a rstc_a rstoff_a k1_a k2_a shs_a shr_a slow_a row_done_a busy_a] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}

.control
set num_threads=1
tran 0.5n 41u

let half = v(vddl)[0] / 2
let full = v(vddl)[0]

* row times, SEL high
meas tran fast_row1 trig v(sel_a) val=$&half rise=1 targ v(sel_a) val=$&half fall=1
meas tran fast_row2 trig v(sel_a) val=$&half rise=2 targ v(sel_a) val=$&half fall=2
meas tran slow_row1 trig v(sel_a) val=$&half rise=3 targ v(sel_a) val=$&half fall=3
meas tran slow_row2 trig v(sel_a) val=$&half rise=4 targ v(sel_a) val=$&half fall=4

* ramp phase, RSTC low to K1 off
meas tran fast_ramp trig v(rstc_a) val=$&half fall=1 targ v(k1_a) val=$&half fall=1
meas tran slow_ramp trig v(rstc_a) val=$&half fall=3 targ v(k1_a) val=$&half fall=3

* global pulses
meas tran pr_width  trig v(pr_a)  val=$&half rise=1 targ v(pr_a)  val=$&half fall=1
meas tran tck_width trig v(tck_a) val=$&half rise=1 targ v(tck_a) val=$&half fall=1

* overlaps, row count and levels in reset
let k1k2     = v(k1_a) * v(k2_a) / (full * full)
let tracking = (v(shs_a) + v(shr_a)) * (v(k1_a) + v(rstc_a)) / (full * full)
let done     = v(row_done_a) / full
let in_reset = v(pr_a) + v(tck_a) + v(sel_a) + v(rstc_a) + v(rstoff_a) + v(k1_a)
+            + v(k2_a) + v(shs_a) + v(shr_a) + v(slow_a) + v(row_done_a) + v(busy_a)
meas tran k1k2_s     integ k1k2     from=0 to=41u
meas tran tracking_s integ tracking from=0 to=41u
meas tran done_s     integ done     from=0 to=41u
meas tran reset_v    find  in_reset at=90n

let row_time_fast_us   = fast_row1 * 1e6
let row_time_slow_us   = slow_row1 * 1e6
let speed_change_ns    = (abs(fast_row2 - fast_row1) + abs(slow_row2 - slow_row1)) * 1e9
let ramp_fast_us       = fast_ramp * 1e6
let ramp_slow_us       = slow_ramp * 1e6
let pr_us              = pr_width * 1e6
let tck_us             = tck_width * 1e6
let k1k2_overlap_ns    = k1k2_s * 1e9
let track_in_reset_ns  = tracking_s * 1e9
let rows_done          = floor(done_s / 20n + 0.5)
let reset_outputs_v    = reset_v

echo "row_time_fast_us = $&row_time_fast_us"
echo "row_time_slow_us = $&row_time_slow_us"
echo "speed_change_ns = $&speed_change_ns"
echo "ramp_fast_us = $&ramp_fast_us"
echo "ramp_slow_us = $&ramp_slow_us"
echo "pr_us = $&pr_us"
echo "tck_us = $&tck_us"
echo "k1k2_overlap_ns = $&k1k2_overlap_ns"
echo "track_in_reset_ns = $&track_in_reset_ns"
echo "rows_done = $&rows_done"
echo "reset_outputs_v = $&reset_outputs_v"
.endc

.end
