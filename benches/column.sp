column: whole column with the sequencer, two pixels over two frames
* ---------------------------------------------------------------------------
* column.sp  whole-column settling and power through d_cosim
* ---------------------------------------------------------------------------
* Row 0 holds a dark pixel and row 1 the measured one, read back to back,
* so the measured signal falls from the dark row's reset level. The clock
* stops for 2 us inside the measured signal phase, and the final level is a
* line fitted over the last 1 us of that hold.

.include design/column.spice
.include design/loopcore.spice
.include benches/ppd.spice

* ---------------------------------------------------------------------------
* timing
* ---------------------------------------------------------------------------
.param row_t  = {speed > 0.5 ? 10.58u : 4.78u}
.param fs1    = 215n
.param ee1    = 1015n
.param ra1    = 2515n
.param rb1    = {ra1 + row_t - 80n}
.param fs2    = {rb1 + row_t + 500n}
.param ee2    = {fs2 + 800n}
.param ra2    = {fs2 + 2300n}
.param rb2    = {ra2 + row_t - 80n}
.param hold1  = {rb2 + 700n}
.param hold2  = {hold1 + 2u}
.param tend   = {rb2 + row_t + 2.4u}
.param vl     = {vdd_logic}
* photocharge for the FD step, C_FD of 4.6 fF plus the transfer loss
.param iphoto = {step_mv * 1m * 4.8f / 200n}

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------
VDD      vdd_s   0     {vdd}
RDD      vdd_s   vdd   0.5
VDDL     vddl_s  0     {vdd_logic}
RDDL     vddl_s  vddl  0.5
VREST    vrest_s 0     {vdd}
RREST    vrest_s vrest 0.5
VREF     vref_s  0     1.4
RREF     vref_s  vref  100

* ---------------------------------------------------------------------------
* logic inputs and sequencer
* ---------------------------------------------------------------------------
VCLK     clk_a    0  PULSE(0 {vl} 5n 1n 1n 9n 20n)
VRESETN  rstn_a   0  PWL(0 0 95n 0 96n {vl})
VFRAME   frame_a  0  PWL(0 0 {fs1} 0 {fs1+1n} {vl} {fs1+20n} {vl} {fs1+21n} 0
+                        {fs2} 0 {fs2+1n} {vl} {fs2+20n} {vl} {fs2+21n} 0)
VEXPOSE  expose_a 0  PWL(0 0 {ee1} 0 {ee1+1n} {vl} {ee1+20n} {vl} {ee1+21n} 0
+                        {ee2} 0 {ee2+1n} {vl} {ee2+20n} {vl} {ee2+21n} 0)
VROW     row_a    0  PWL(0 0 {ra1} 0 {ra1+1n} {vl} {ra1+20n} {vl} {ra1+21n} 0
+                        {rb1} 0 {rb1+1n} {vl} {rb1+250n} {vl} {rb1+251n} 0
+                        {ra2} 0 {ra2+1n} {vl} {ra2+20n} {vl} {ra2+21n} 0
+                        {rb2} 0 {rb2+1n} {vl} {rb2+250n} {vl} {rb2+251n} 0)
VSPEED   speed_a  0  {speed * vdd_logic}
VHOLD    hold_a   0  PWL(0 0 {hold1} 0 {hold1+1n} {vl} {hold2} {vl} {hold2+1n} 0)

AIN  [clk_a rstn_a frame_a expose_a row_a speed_a hold_a]
+    [clk reset_n frame_start expose_end row_start speed hold] to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

ASEQ [clk reset_n frame_start expose_end row_start speed hold]
+    [pr tck sel0 sel1 rstc rstoff k1 k2 shs shr slow row_done row] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_rows.vvp"]

AOUT [pr tck sel0 sel1 rstc rstoff k1 k2 shs shr slow]
+    [pr_d tck_d sel0_d sel1_d rstc_d rstoff_d k1_d k2_d shs_d shr_d slow_d] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+                           t_rise=0.5n t_fall=0.5n

* logic output impedance
RLPR     pr_d      prl      1k
RLTCK    tck_d     tckl     1k
RLSEL0   sel0_d    sel0l    1k
RLSEL1   sel1_d    sel1l    1k
RLRSTC   rstc_d    rstcl    1k
RLOFF    rstoff_d  rstoffl  1k
RLK1     k1_d      k1l      1k
RLK2     k2_d      k2l      1k
RLSHS    shs_d     shsl     1k
RLSHR    shr_d     shrl     1k
RLSLOW   slow_d    slowl    1k

* ---------------------------------------------------------------------------
* column, measured pixel in row 1
* ---------------------------------------------------------------------------
xcol  vdd vddl 0 vref col vrd pd1 rst1 ramp pr tck sel1 sel1b outsig outrst
+     prl tckl sel1l rstcl rstoffl k1l k2l shsl shrl slowl       column

* ---------------------------------------------------------------------------
* rest of the column: dark pixel in row 0 and its select driver
* ---------------------------------------------------------------------------
* The rest of the column has its own supply, so that the column's power
* counts only the IP.
xpix0    vrest vrd col pd0 pr tck rst0 sel0 0                    pixel5t
xlsel0   sel0l  sel0  sel0b  vddl  vrest  0                      levelshift

* row drivers pass the ramp to the selected row and hold the others low
xdrv0    ramp  rst0  sel0  sel0b  vrest  0                       tgate
xdrv1    ramp  rst1  sel1  sel1b  vrest  0                       tgate
xoff0    rst0  sel0b  0  0  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoff1    rst1  sel1b  0  0  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pinned photodiodes, light on the measured one between PR and TCK
xppd0    pd0  0  ppd
xppd1    pd1  0  ppd
IPHOTO   pd1  0  PWL(0 0 {fs1+600n} 0 {fs1+601n} {iphoto} {ee1} {iphoto} {ee1+1n} 0
+                        {fs2+600n} 0 {fs2+601n} {iphoto} {ee2} {iphoto} {ee2+1n} 0)

* line loads for the rest of the column and row, and the next stages
CCOL     col     0  2p
CVRD     vrd     0  2p
CRST0    rst0    0  2p
CRST1    rst1    0  2p
CPR      pr      0  2p
CTCK     tck     0  2p
CSEL0    sel0    0  2p
CSEL1    sel1    0  2p
COSIG    outsig  0  0.2p
CORST    outrst  0  0.2p

.csparam tend = {tend}

.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13 gmin=1e-15

.control
set num_threads=1
save v(col) v(sel1) v(hold_a) v(rstc_d) v(vref) v(xcol.xcore.xpixel.fd) i(vdd) i(vddl) v(rst1)
tran 1n $&tend uic
wrdata column.dat v(col) v(sel1) v(hold_a) v(rstc_d) v(vref) v(xcol.xcore.xpixel.fd) i(vdd) i(vddl) v(rst1)
.endc
.end
