column: whole column with the sequencer, two pixels in one frame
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
* One frame at {speed}. The priming row after RESET_N resets the dark
* pixel's FD and primes B, the one at frame start resets the measured
* pixel's FD, and the dark row read first leaves the column line at its
* reset level, from which the measured signal falls.
.param row_t      = {speed > 0.5 ? 10.58u : 4.78u}
.param prime_t    = {speed > 0.5 ? 10.08u : 4.28u}
.param fs1        = 4515n
.param ee1        = {fs1 + prime_t + 900n}
.param ra1        = {ee1 + 1.2u}
.param rb1        = {ra1 + row_t - 80n}
.param hold1      = {rb1 + 700n}
.param hold2      = {hold1 + 2u}
.param tend       = {rb1 + row_t + 2.4u}
.param vl         = {vdd_logic}

* ---------------------------------------------------------------------------
* photocharge
* ---------------------------------------------------------------------------
* Charge that moves FD by {step_mv} at each corner, fitted on this bench
* from the FD steps of the previous charges and that corner's charge per mV
* between the 100 and 600 mV steps (7.04, 6.71 and 6.08 fC/V). The two
* speeds' fits differ by 1.2 % or less, so one charge serves both. The
* corner is told by its supply (3.0 V ss_cold, 3.3 V tt, 3.6 V ff_hot).
.param q_cold     = {step_mv > 300 ? 4.620f : 1.092f}
.param q_typ      = {step_mv > 300 ? 4.695f : 1.323f}
.param q_hot      = {step_mv > 300 ? 4.685f : 1.527f}
.param qphoto     = {vdd < 3.15 ? q_cold : (vdd < 3.45 ? q_typ : q_hot)}
.param t_light    = 200n
.param iphoto     = {qphoto / t_light}

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------
* Each block group draws through its own 0 V source from VDD.
VDD      vdd_s    0        {vdd}
RDD      vdd_s    vdd      0.5
VCORE    vdd      vddcore  0
VRAMP    vdd      vddramp  0
VSH      vdd      vddsh    0
VLS      vdd      vddls    0
VDDL     vddl_s   0        {vdd_logic}
RDDL     vddl_s   vddl     0.5
VREST    vrest_s  0        {vdd}
RREST    vrest_s  vrest    0.5
VREF     vref_s   0        1.4
RREF     vref_s   vref     100

* ---------------------------------------------------------------------------
* logic inputs and sequencer
* ---------------------------------------------------------------------------
VRESETN  rstn_a   0  PWL(0 0 95n 0 96n {vl})
VFRAME   frame_a  0  PWL(0 0 {fs1} 0 {fs1+1n} {vl} {fs1+20n} {vl} {fs1+21n} 0)
VEXPOSE  expose_a 0  PWL(0 0 {ee1} 0 {ee1+1n} {vl} {ee1+20n} {vl} {ee1+21n} 0)
VROW     row_a    0  PWL(0 0 {ra1} 0 {ra1+1n} {vl} {ra1+20n} {vl} {ra1+21n} 0
+                        {rb1} 0 {rb1+1n} {vl} {rb1+250n} {vl} {rb1+251n} 0)
VSPEED   speed_a  0  {speed * vl}
VHOLD    hold_a   0  PWL(0 0 {hold1} 0 {hold1+1n} {vl} {hold2} {vl} {hold2+1n} 0)

* The 50 MHz clock reaches only the sequencer's logic, so it is made in the
* digital domain, rising at 6 ns. An analog clock would put four breakpoints
* into every 20 ns of the transient for no node of the column.
VCLKCTL  clk_ctl  0  0.5
ACLK     clk_ctl  dig_clk  clock
.model clock d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=90
+                  rise_delay=1n fall_delay=1n)

* Every digital net has a name of its own. ngspice joins a digital net to an
* analog node of the same name, which once put the 1.8 V logic straight
* onto the 3.3 V row lines.
AIN  [rstn_a frame_a expose_a row_a speed_a hold_a]
+    [dig_reset_n dig_frame_start dig_expose_end dig_row_start dig_speed dig_hold]
+    to_logic
.model to_logic adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}

* vector order is the packing of column_rows, most significant bit first
ASEQ [dig_clk dig_reset_n dig_frame_start dig_expose_end dig_row_start dig_speed dig_hold]
+    [dig_pr dig_tck dig_sel0 dig_sel1 dig_rstc dig_rstoff dig_k1 dig_k2 dig_shs dig_shr
+     dig_slow dig_otaen dig_row_done dig_row] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/column_rows.vvp"]

AOUT [dig_pr dig_tck dig_sel0 dig_sel1 dig_rstc dig_rstoff dig_k1 dig_k2 dig_shs dig_shr
+     dig_slow dig_otaen]
+    [pr_o tck_o sel0_o sel1_o rstc_o rstoff_o k1_o k2_o shs_o shr_o slow_o otaen_o]
+    to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic/2}
+                           t_rise=0.5n t_fall=0.5n

* logic output impedance
RLPR     pr_o      prl      1k
RLTCK    tck_o     tckl     1k
RLSEL0   sel0_o    sel0l    1k
RLSEL1   sel1_o    sel1l    1k
RLRSTC   rstc_o    rstcl    1k
RLOFF    rstoff_o  rstoffl  1k
RLK1     k1_o      k1l      1k
RLK2     k2_o      k2l      1k
RLSHS    shs_o     shsl     1k
RLSHR    shr_o     shrl     1k
RLSLOW   slow_o    slowl    1k
RLOTAEN  otaen_o   otaenl   1k

* ---------------------------------------------------------------------------
* column, measured pixel in row 1
* ---------------------------------------------------------------------------
xcol  vddcore vddramp vddsh vddls vddl 0 vref col vrd pd1 rst1 ramp pr tck sel1 sel1b
+     outsig outrst prl tckl sel1l rstcl rstoffl k1l k2l shsl shrl slowl otaenl column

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

* pinned photodiodes, light on the measured one only
xppd0    pd0  0  ppd
xppd1    pd1  0  ppd
IPHOTO   pd1  0  PWL(0 0 {ee1-250n} 0 {ee1-249n} {iphoto} {ee1-50n} {iphoto} {ee1-49n} 0)

* FD probe
* FD is sensed under its schematic name (xpixel.fd) and its extracted name
* (xpixel_fd), because the loop core is simulated either way. The name that
* does not exist makes a lone node that stays at 0 V, and 1 zF keeps it
* solvable without loading the real FD.
EFDS     fd_s    0  xcol.xcore.xpixel.fd  0  1
CFDS     xcol.xcore.xpixel.fd  0  1e-21
EFDE     fd_e    0  xcol.xcore.xpixel_fd  0  1
CFDE     xcol.xcore.xpixel_fd  0  1e-21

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

* A relative tolerance of 1e-4 moves the settling by 0.5 ns or less and
* the FD step by 1.7 mV or less against 1e-5 (tt and ss_cold).
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-15

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit. The bridges' edges are
* resolved by the breakpoints they set, so the analog default is restored.
set xtrtol=7
save v(col) v(sel1) v(hold_a) v(rstc_o) v(vref) v(fd_s) v(fd_e) v(tck)
+    i(vdd) i(vddl) i(vcore) i(vramp) i(vsh) i(vls) v(rst1) v(xcol.b)
* The 1 ns print step is also the maximum step. Longer steps let ngspice
* reject a step after the sequencer has run past it, which Icarus cannot undo.
tran 1n $&tend uic
let fd = v(fd_s) + v(fd_e)
wrdata column.dat v(col) v(sel1) v(hold_a) v(rstc_o) v(vref) fd v(tck)
+    i(vdd) i(vddl) i(vcore) i(vramp) i(vsh) i(vls) v(rst1) v(xcol.b)
.endc
.end
