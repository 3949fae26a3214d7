samplehold block bench
* ---------------------------------------------------------------------------
* samplehold_block.sp  follower gain, track settling, pedestal and droop
* ---------------------------------------------------------------------------
.include design/samplehold.spice
.include design/tgate.spice
.include design/colload.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* supply and bias
* ---------------------------------------------------------------------------
VSUP    VDD      0        {vdd}
VCOL    COL      0        1.4

* colload supplies the bias, so the corner moves it exactly as in the column.
XBIAS   COL VDD VDD IBIAS VDD VDD 0 colload

* ---------------------------------------------------------------------------
* input and controls
* ---------------------------------------------------------------------------
* Track from 0 V to 2 us with a 0.85 V to 1.45 V step at 1 us, hold from 2 us,
* and move the input back at 2.5 us to show the switch is open.
VIN     INS      0        PWL(0 0.85 1u 0.85 1.005u 1.45 2.5u 1.45 2.505u 0.85)
RIN     INS      IN       1k
VS      SS       0        PWL(0 {vdd} 2u {vdd} 2.005u 0)
VSB     SBS      0        PWL(0 0 2u 0 2.005u {vdd})
RS      SS       S        1k
RSB     SBS      SB       1k

* next stage
COUT    OUT      0        0.5p

XDUT    IN S SB OUT IBIAS VDD 0 samplehold

.tran 1n 13u

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------
.control
set num_threads=1
save v(in) v(out) v(xdut.hold) v(vdd)

* follower gain over the input range, switch closed
dc vin 0.85 1.45 0.01
meas dc out_low  find v(out) at=0.85
meas dc out_high find v(out) at=1.45
let follower_gain = (out_high - out_low)/0.6
let shift_v       = out_high - 1.45
let headroom_v    = v(vdd)[0] - out_high
echo "follower_gain = $&follower_gain"
echo "level_shift_v = $&shift_v"
echo "source_headroom_v = $&headroom_v"

run

* settling to 0.1% of the 0.6 V step, rising, where the 2 uA source slews
meas tran out_final find v(out) at=1.95u
let deviation = abs(v(out) - out_final)*(time lt 1.95e-6)*(time gt 1.005e-6)
meas tran settle_at when deviation=0.6e-3 cross=last
let settle_ns = (settle_at - 1.005e-6)*1e9
echo "settle_ns = $&settle_ns"

* pedestal at the held node as S falls
meas tran hold_before find v(xdut.hold) at=1.99u
meas tran hold_after  find v(xdut.hold) at=2.2u
let pedestal_mv = (hold_after - hold_before)*1e3
echo "pedestal_mv = $&pedestal_mv"

* droop of the output over 10 us of hold
meas tran out_start find v(out) at=3u
meas tran out_end   find v(out) at=13u
let droop_mv_per_us = (out_end - out_start)*1e3/10
echo "droop_mv_per_us = $&droop_mv_per_us"
.endc

.end
