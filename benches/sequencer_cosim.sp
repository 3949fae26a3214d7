sequencer_cosim: compiled sequencer in ngspice through d_cosim
* ----------------------------------------------------------------------------
* sequencer_cosim.sp   sequencer row timing through d_cosim
* ----------------------------------------------------------------------------

* logic supply, reference for the bridges
VDDL    vddl    0  {vdd_logic}

* 50 MHz clock rising at 5 ns, inputs change near its falling edges
VCLK    clk_a   0  PULSE(0 {vdd_logic} 5n 1n 1n 9n 20n)
VRESET  reset_a 0  PWL(0 0  95n 0  96n {vdd_logic})

* Two frames after the priming row that follows RESET_N. The pulse at 6015n
* comes during the first frame's priming row and must be ignored.
VFRAME  frame_a 0  PWL(0 0
+                     4615n 0   4616n {vdd_logic}   4635n {vdd_logic}   4636n 0
+                     6015n 0   6016n {vdd_logic}   6035n {vdd_logic}   6036n 0
+                    20615n 0  20616n {vdd_logic}  20635n {vdd_logic}  20636n 0)
VEXPOSE expose_a 0 PWL(0 0
+                     9615n 0   9616n {vdd_logic}   9635n {vdd_logic}   9636n 0
+                    31415n 0  31416n {vdd_logic}  31435n {vdd_logic}  31436n 0)

* two rows a frame. The pulses at 10015n (during TCK) and 13015n (inside a
* row) must be ignored.
VROW    row_a   0  PWL(0 0
+                    10015n 0  10016n {vdd_logic}  10035n {vdd_logic}  10036n 0
+                    10715n 0  10716n {vdd_logic}  10735n {vdd_logic}  10736n 0
+                    13015n 0  13016n {vdd_logic}  13035n {vdd_logic}  13036n 0
+                    15415n 0  15416n {vdd_logic}  15665n {vdd_logic}  15666n 0
+                    32615n 0  32616n {vdd_logic}  32635n {vdd_logic}  32636n 0
+                    43315n 0  43316n {vdd_logic}  43335n {vdd_logic}  43336n 0)

* frame 1 at SPEED=0 and frame 2 at SPEED=1. SPEED also toggles inside each
* frame, which must change nothing.
VSPEED  speed_a 0  PWL(0 0  12015n 0  12016n {vdd_logic}  14015n {vdd_logic}  14016n 0
+                          20015n 0  20016n {vdd_logic}  40015n {vdd_logic}  40016n 0)

* ----------------------------------------------------------------------------
* sequencer
* ----------------------------------------------------------------------------
* Digital nets carry names of their own, so that none is joined to an
* analog node of the same name.
AIN  [clk_a reset_a frame_a expose_a row_a speed_a]
+    [dig_clk dig_reset_n dig_frame_start dig_expose_end dig_row_start dig_speed] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

* vector order is the packing of sequencer_cosim, most significant bit first
ASEQ [dig_clk dig_reset_n dig_frame_start dig_expose_end dig_row_start dig_speed]
+    [dig_pr dig_tck dig_sel dig_rstc dig_rstoff dig_k1 dig_k2 dig_shs dig_shr dig_slow
+     dig_otaen dig_row_done dig_busy] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* unknown outputs come out at half rail
AOUT [dig_pr dig_tck dig_sel dig_rstc dig_rstoff dig_k1 dig_k2 dig_shs dig_shr dig_slow
+     dig_otaen dig_row_done dig_busy]
+    [pr_a tck_a sel_a rstc_a rstoff_a k1_a k2_a shs_a shr_a slow_a otaen_a row_done_a busy_a]
+    to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}

.control
set num_threads=1
tran 0.5n 55u

let half = v(vddl)[0] / 2
let full = v(vddl)[0]

* SEL rises for the priming row after reset (1), the first frame's priming
* row (2), its two rows (3, 4), the second frame's priming row (5) and its
* two rows (6, 7)
meas tran prime_reset trig v(sel_a) val=$&half rise=1 targ v(sel_a) val=$&half fall=1
meas tran prime_fast  trig v(sel_a) val=$&half rise=2 targ v(sel_a) val=$&half fall=2
meas tran fast_row1   trig v(sel_a) val=$&half rise=3 targ v(sel_a) val=$&half fall=3
meas tran fast_row2   trig v(sel_a) val=$&half rise=4 targ v(sel_a) val=$&half fall=4
meas tran prime_slow  trig v(sel_a) val=$&half rise=5 targ v(sel_a) val=$&half fall=5
meas tran slow_row1   trig v(sel_a) val=$&half rise=6 targ v(sel_a) val=$&half fall=6
meas tran slow_row2   trig v(sel_a) val=$&half rise=7 targ v(sel_a) val=$&half fall=7

* priming hard reset, and the ramp phase from RSTC low to K1 off
meas tran prime_reset_hard trig v(rstc_a) val=$&half rise=1 targ v(rstc_a) val=$&half fall=1
meas tran fast_ramp trig v(rstc_a) val=$&half fall=3 targ v(k1_a) val=$&half fall=3
meas tran slow_ramp trig v(rstc_a) val=$&half fall=6 targ v(k1_a) val=$&half fall=6

* OTA enable in a fast row, from the break after SHS to the end of the ramp
meas tran otaen_width trig v(otaen_a) val=$&half rise=3 targ v(otaen_a) val=$&half fall=3
meas tran otaen_lag   trig v(shs_a) val=$&half fall=1 targ v(otaen_a) val=$&half rise=3

* global pulses
meas tran pr_width  trig v(pr_a)  val=$&half rise=1 targ v(pr_a)  val=$&half fall=1
meas tran tck_width trig v(tck_a) val=$&half rise=1 targ v(tck_a) val=$&half fall=1

* overlaps, row count and levels in reset
let k1k2     = v(k1_a) * v(k2_a) / (full * full)
let tracking = (v(shs_a) + v(shr_a)) * (v(k1_a) + v(rstc_a)) / (full * full)
let enabled  = v(otaen_a) * (v(shs_a) + v(shr_a)) / (full * full)
let done     = v(row_done_a) / full
let in_reset = v(pr_a) + v(tck_a) + v(sel_a) + v(rstc_a) + v(rstoff_a) + v(k1_a)
+            + v(k2_a) + v(shs_a) + v(shr_a) + v(slow_a) + v(otaen_a) + v(row_done_a)
+            + v(busy_a)
meas tran k1k2_s     integ k1k2     from=0 to=55u
meas tran tracking_s integ tracking from=0 to=55u
meas tran enabled_s  integ enabled  from=0 to=55u
meas tran done_s     integ done     from=0 to=55u
meas tran reset_v    find  in_reset at=90n

let prime_reset_us      = prime_reset * 1e6
let prime_fast_us       = prime_fast * 1e6
let prime_slow_us       = prime_slow * 1e6
let prime_hard_reset_us = prime_reset_hard * 1e6
let row_time_fast_us    = fast_row1 * 1e6
let row_time_slow_us    = slow_row1 * 1e6
let speed_change_ns     = (abs(fast_row2 - fast_row1) + abs(slow_row2 - slow_row1)) * 1e9
let ramp_fast_us        = fast_ramp * 1e6
let ramp_slow_us        = slow_ramp * 1e6
let otaen_fast_us       = otaen_width * 1e6
let otaen_after_shs_ns  = otaen_lag * 1e9
let pr_us               = pr_width * 1e6
let tck_us              = tck_width * 1e6
let k1k2_overlap_ns     = k1k2_s * 1e9
let track_in_reset_ns   = tracking_s * 1e9
let otaen_in_track_ns   = enabled_s * 1e9
let rows_done           = floor(done_s / 20n + 0.5)
let reset_outputs_v     = reset_v

echo "prime_reset_us = $&prime_reset_us"
echo "prime_fast_us = $&prime_fast_us"
echo "prime_slow_us = $&prime_slow_us"
echo "prime_hard_reset_us = $&prime_hard_reset_us"
echo "row_time_fast_us = $&row_time_fast_us"
echo "row_time_slow_us = $&row_time_slow_us"
echo "speed_change_ns = $&speed_change_ns"
echo "ramp_fast_us = $&ramp_fast_us"
echo "ramp_slow_us = $&ramp_slow_us"
echo "otaen_fast_us = $&otaen_fast_us"
echo "otaen_after_shs_ns = $&otaen_after_shs_ns"
echo "pr_us = $&pr_us"
echo "tck_us = $&tck_us"
echo "k1k2_overlap_ns = $&k1k2_overlap_ns"
echo "track_in_reset_ns = $&track_in_reset_ns"
echo "otaen_in_track_ns = $&otaen_in_track_ns"
echo "rows_done = $&rows_done"
echo "reset_outputs_v = $&reset_outputs_v"
.endc

.end
