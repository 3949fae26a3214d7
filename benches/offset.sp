offset: reset level of the column against VREF after the second of two rows
* ---------------------------------------------------------------------------
* offset.sp  column reset-level offset, two rows at {speed}
* ---------------------------------------------------------------------------
* The operating point is a long hard reset. The first row's ramp leaves B
* at its held level, the second row reads a signal, resets as in a frame,
* and its reset level is read on the column line 1.4 us after K2 returns
* the reset drain to VDD.

.include design/loopcore.spice
.include benches/ppd.spice
.include benches/loopcore_fixture.spice

* ---------------------------------------------------------------------------
* row timing at the 50 MHz sequencer clock
* ---------------------------------------------------------------------------
.param clock   = 20n
.param ramp_t  = {speed > 0.5 ? 349 * clock : 59 * clock}
.param t_ramp1 = 1u
.param t_off1  = {t_ramp1 + ramp_t}
.param t_k1f1  = {t_off1 + clock}
.param t_k2r1  = {t_k1f1 + clock}
.param t_row2  = {t_k2r1 + 75 * clock}
.param t_k2f2  = {t_row2 + 50 * clock}
.param t_k1r2  = {t_k2f2 + clock}
.param t_rstc2 = {t_k1r2 + clock}
.param t_ramp2 = {t_rstc2 + 50 * clock}
.param t_off2  = {t_ramp2 + ramp_t}
.param t_k1f2  = {t_off2 + clock}
.param t_k2r2  = {t_k1f2 + clock}
.param t_read  = {t_k2r2 + 1.4u}
.param vl      = {vdd_logic}
.param edge    = 1n
.csparam t_read = {t_read}
.csparam t_stop = {t_read + 20n}

* ---------------------------------------------------------------------------
* supplies and reference
* ---------------------------------------------------------------------------
VDD      vdd     0  {vdd}
VDDL     vddl    0  {vdd_logic}
VREF     vref_s  0  1.4
RREF     vref_s  vref  100

* ---------------------------------------------------------------------------
* 1.8 V controls with the sequencer's edges
* ---------------------------------------------------------------------------
VSEL     sels    0  {vl}
VSLOW    slows   0  {speed * vl}
VRSTC    rstcs   0  PWL(0 {vl} {t_ramp1} {vl} {t_ramp1+edge} 0
+                         {t_rstc2} 0 {t_rstc2+edge} {vl} {t_ramp2} {vl} {t_ramp2+edge} 0)
VOFF     offs    0  PWL(0 0 {t_off1} 0 {t_off1+edge} {vl} {t_k1f1} {vl} {t_k1f1+edge} 0
+                         {t_off2} 0 {t_off2+edge} {vl} {t_k1f2} {vl} {t_k1f2+edge} 0)
VK1      k1s     0  PWL(0 {vl} {t_k1f1} {vl} {t_k1f1+edge} 0
+                         {t_k1r2} 0 {t_k1r2+edge} {vl} {t_k1f2} {vl} {t_k1f2+edge} 0)
VK2      k2s     0  PWL(0 0 {t_k2r1} 0 {t_k2r1+edge} {vl}
+                         {t_k2f2} {vl} {t_k2f2+edge} 0 {t_k2r2} 0 {t_k2r2+edge} {vl})
VOTAEN   otaens  0  PWL(0 {vl} {t_k1f1} {vl} {t_k1f1+edge} 0
+                         {t_k2f2} 0 {t_k2f2+edge} {vl} {t_k1f2} {vl} {t_k1f2+edge} 0)

* ---------------------------------------------------------------------------
* loop core, ramp generator and their loads
* ---------------------------------------------------------------------------
xfix     vdd vddl 0 vref col vrd ramp ramp b ibramp k1s k2s sels otaens    fixture_core
xgen     vdd vddl 0 ramp ibramp b rstcs slows offs                         fixture_ramp

.option klu reltol=1e-4 vntol=1e-7 abstol=1e-13 gmin=1e-15 method=gear

.control
set num_threads=1
* FD is named by the netlist (xpixel.fd in the schematic, xpixel_fd in the
* extraction). Saving a node that is missing is silent, so both are listed.
save v(col) v(vref) v(b) v(ramp) v(vrd) v(xfix.xcore.xpixel.fd) v(xfix.xcore.xpixel_fd)
tran 20n $&t_stop
meas tran col_read find v(col) at=$&t_read
meas tran ref_read find v(vref) at=$&t_read
meas tran b_read find v(b) at=$&t_read
let offset_mv = 1000 * (col_read - ref_read)
echo "reset_offset_mv = $&offset_mv"
echo "held_b_v = $&b_read"

* waveforms of both rows for the datasheet
set wr_singlescale
set wr_vecnames
wrdata reset_waves.dat all
.endc
.end
