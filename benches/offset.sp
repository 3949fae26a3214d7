offset: reset level of the column against VREF after one feedback reset
* ---------------------------------------------------------------------------
* offset.sp  column reset-level offset, one reset at {speed}
* ---------------------------------------------------------------------------
* The operating point starts in the hard reset with K1 on, which also sets
* the held node B as a previous row would. The reset level is read on the
* column line 1.4 us after K2 returns the reset drain to VDD.

.include design/loopcore.spice

.param ramp_t = {speed > 0.5 ? 7.0u : 1.2u}
.param t_ramp = 1u
.param t_off  = {t_ramp + ramp_t - 20n}
.param t_k1   = {t_ramp + ramp_t}
.param t_k2   = {t_k1 + 20n}
.param t_read = {t_k2 + 1.4u}
.param vh     = {vdd}
.csparam t_read = {t_read}

* ---------------------------------------------------------------------------
* supplies, reference and controls at 3.3 V through the shifters' impedance
* ---------------------------------------------------------------------------
VDD      vdd     0  {vdd}
VREF     vref_s  0  1.4
RREF     vref_s  vref  100
VSEL     sel_s   0  {vh}
VRSTC    rstc_s  0  PWL(0 {vh} {t_ramp} {vh} {t_ramp+5n} 0)
VOFF     off_s   0  PWL(0 0 {t_off} 0 {t_off+5n} {vh} {t_k1} {vh} {t_k1+5n} 0)
VSLOW    slow_s  0  {speed * vdd}
VK1      k1_s    0  PWL(0 {vh} {t_k1} {vh} {t_k1+5n} 0)
VK1B     k1b_s   0  PWL(0 0 {t_k1} 0 {t_k1+5n} {vh})
VK2      k2_s    0  PWL(0 0 {t_k2} 0 {t_k2+5n} {vh})
VK2B     k2b_s   0  PWL(0 {vh} {t_k2} {vh} {t_k2+5n} 0)
RSEL     sel_s   sel   1k
RRSTC    rstc_s  rstc  1k
ROFF     off_s   off   1k
RSLOW    slow_s  slow  1k
RK1      k1_s    k1    1k
RK1B     k1b_s   k1b   1k
RK2      k2_s    k2    1k
RK2B     k2b_s   k2b   1k
VPR      pr      0  0
VTCK     tck     0  0
VPD      pd      0  1.0

* ---------------------------------------------------------------------------
* loop core and ramp; the row line, its driver and wiring are 2.3 pF on RAMP
* ---------------------------------------------------------------------------
xcore    vdd 0 vref col vrd pd pr tck ramp ramp sel k1 k1b k2 k2b
+        ibramp ibshs ibshr                                     loopcore
xramp    rstc slow off ramp ibramp vdd 0                        rampgen

* sample-hold bias outputs loaded as the sample-holds would load them
xpshs    ibshs  ibshs  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpshr    ibshr  ibshr  vdd  vdd  sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

CCOL     col     0  2.5p
CVRD     vrd     0  2p
CRAMP    ramp    0  2.3p

.option reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-15 method=gear

.control
set num_threads=1
tran 2n $&t_read
meas tran col_read find v(col) at=$&t_read
meas tran ref_read find v(vref) at=$&t_read
let offset_mv = 1000 * (col_read - ref_read)
echo "reset_offset_mv = $&offset_mv"
.endc
.end
