rampgen block bench
* ---------------------------------------------------------------------------
* rampgen_block.sp  shaped reset-gate edges, pull-up and hard pull-down
* ---------------------------------------------------------------------------
.include design/rampgen.spice
.include design/colload.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------------------
VSUP    VDD      0        {vdd}
VMEAS   VDD      VDDR     0
VCOL    COL      0        1.4

* colload supplies the bias, so the corner moves it exactly as in the column.
XBIAS   COL VDD IBIAS VDD VDD VDD 0 colload

* ---------------------------------------------------------------------------
* controls
* ---------------------------------------------------------------------------
* Cycles: slow edge at 1 us, fast edge at 11 us, OFF at 17.5 us during a slow edge from 15 us,
* then one 1 us row (4.8 us) from 20 us for the supply current.
VIN     INS      0        PWL(0 {vdd} 1u {vdd} 1.005u 0 10u 0 10.005u {vdd} 11u {vdd} 11.005u 0
+                             14u 0 14.005u {vdd} 15u {vdd} 15.005u 0 20u 0 20.005u {vdd} 21u {vdd} 21.005u 0)
VSLOW   SLOWS    0        PWL(0 {vdd} 10.5u {vdd} 10.505u 0 14.5u 0 14.505u {vdd} 19.5u {vdd} 19.505u 0)
VOFF    OFFS     0        PWL(0 0 17.5u 0 17.505u {vdd} 17.545u {vdd} 17.55u 0
+                             22.175u 0 22.18u {vdd} 22.195u {vdd} 22.2u 0)
RIN     INS      IN       1k
RSLOW   SLOWS    SLOW     1k
ROFF    OFFS     OFF      1k

* RST line and the 6000-finger replica's gates
CLOAD   OUT      0        5.6p

* REF is the held reset level, which this generator does not use
VREFB   REF      0        1.55
XDUT    IN SLOW OFF OUT IBIAS REF VDDR 0 rampgen

.tran 1n 24.8u 0 5n

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(out) v(in) v(off) v(vdd) i(vmeas)
run

let supply = v(vdd)[0]
let high   = 0.99*supply
let low    = 0.01*supply
let half   = 0.5*supply

* edge times, VDD to 0 V
let slow_start = -1
let slow_end   = -1
let fast_start = -1
let fast_end   = -1
meas tran slow_start when v(out)=$&high fall=1 td=1u
meas tran slow_end   when v(out)=$&low  fall=1 td=1u
meas tran fast_start when v(out)=$&high fall=1 td=11u
meas tran fast_end   when v(out)=$&low  fall=1 td=11u
let edge_6us_us = (slow_end - slow_start)*1e6
let edge_1us_us = (fast_end - fast_start)*1e6
if slow_start < 0 or slow_end < 0 or fast_start < 0 or fast_end < 0
  let edge_6us_us = nan
  let edge_1us_us = nan
end

* slope against time; its slowest value is searched between 0.97 VDD and 0.3 V, above the
* tail where the legs leave saturation
let slope = -deriv(v(out))*1e-6
let top_level = 0.97*supply
let t6a = -1
let t6b = -1
let t1a = -1
let t1b = -1
meas tran t6a when v(out)=$&top_level fall=1 td=1u
meas tran t6b when v(out)=0.3         fall=1 td=1u
meas tran t1a when v(out)=$&top_level fall=1 td=11u
meas tran t1b when v(out)=0.3         fall=1 td=11u
meas tran slowest_6us min slope from=$&t6a to=$&t6b
meas tran slowest_1us min slope from=$&t1a to=$&t1b

* window: where the slope stays within 1.5 times its slowest value
let limit_6us = 1.5*slowest_6us
let limit_1us = 1.5*slowest_1us
let w6a = -1
let w6b = -1
let w1a = -1
let w1b = -1
meas tran w6a when slope=$&limit_6us fall=1 td=$&slow_start
meas tran w6b when slope=$&limit_6us rise=1 td=$&w6a
meas tran w1a when slope=$&limit_1us fall=1 td=$&fast_start
meas tran w1b when slope=$&limit_1us rise=1 td=$&w1a
meas tran window_top_v    find v(out) at=$&w6a
meas tran window_bottom_v find v(out) at=$&w6b
meas tran window_top_1us_v    find v(out) at=$&w1a
meas tran window_bottom_1us_v find v(out) at=$&w1b
let centre = (window_top_v + window_bottom_v)/2

* slopes at RST = 2.3 V and at the window's centre
let s6a = -1
let s6c = -1
let s1a = -1
let s1c = -1
meas tran s6a when v(out)=2.3       fall=1 td=1u
meas tran s6c when v(out)=$&centre fall=1 td=1u
meas tran s1a when v(out)=2.3       fall=1 td=11u
meas tran s1c when v(out)=$&centre fall=1 td=11u
meas tran slope_6us_vpus        find slope at=$&s6a
meas tran slope_6us_centre_vpus find slope at=$&s6c
meas tran slope_1us_vpus        find slope at=$&s1a
meas tran slope_1us_centre_vpus find slope at=$&s1c
if w6a < 0 or w6b < 0 or w1a < 0 or w1b < 0 or s6a < 0 or s6c < 0 or s1a < 0 or s1c < 0
  let window_top_v = nan
  let window_bottom_v = nan
  let slope_6us_vpus = nan
  let slope_1us_vpus = nan
end

* pull-up and hard pull-down
let rise_in  = -1
let rise_out = -1
let off_in   = -1
let off_out  = -1
meas tran rise_in  when v(in)=$&half rise=1 td=10u
meas tran rise_out when v(out)=$&high rise=1 td=10u
let rise_ns = (rise_out - rise_in)*1e9
meas tran off_in   when v(off)=$&half rise=1 td=15u
meas tran off_out  when v(out)=0.01 fall=1 td=15u
meas tran off_from find v(out) at=$&off_in
let off_ns = (off_out - off_in)*1e9
if rise_in < 0 or rise_out < 0 or off_in < 0 or off_out < 0
  let rise_ns = nan
  let off_ns = nan
end

* supply current over one 1 us row
meas tran isupply avg i(vmeas) from=20u to=24.8u
let isupply_ua = isupply*1e6

echo "edge_6us_us = $&edge_6us_us"
echo "edge_1us_us = $&edge_1us_us"
echo "slope_6us_vpus = $&slope_6us_vpus"
echo "slope_6us_centre_vpus = $&slope_6us_centre_vpus"
echo "slope_1us_vpus = $&slope_1us_vpus"
echo "slope_1us_centre_vpus = $&slope_1us_centre_vpus"
echo "window_top_v = $&window_top_v"
echo "window_bottom_v = $&window_bottom_v"
echo "window_top_1us_v = $&window_top_1us_v"
echo "window_bottom_1us_v = $&window_bottom_1us_v"
echo "rise_ns = $&rise_ns"
echo "off_ns = $&off_ns"
echo "off_start_v = $&off_from"
echo "isupply_ua = $&isupply_ua"
.endc

.end
