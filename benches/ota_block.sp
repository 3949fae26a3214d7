* ota_block: gain, bandwidth, supply current and gain schedule of the OTA
* ---------------------------------------------------------------------------
* ota_block.sp  OTA open loop, gm, replica conductance and offset
* ---------------------------------------------------------------------------

.include design/ota.spice
.include design/tgate.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* supplies and colload stand-in
* ---------------------------------------------------------------------------
* One diode takes the 1 uA reference and every OTA gets its own mirror
* output as its IBIAS sink, as colload will give it.
vsupply  vdd     0       {vdd}
vcore    vdda    0       {vdd}
iref     vdd     nref    1u
xnref    nref    nref    0      0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4  as=0.58  ad=0.58  ps=4.58  pd=4.58
xsinka   sinka   nref    0      0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4  as=0.58  ad=0.58  ps=4.58  pd=4.58
vsinka   ibiasa  sinka   0
xsinkb   ibiasb  nref    0      0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4  as=0.58  ad=0.58  ps=4.58  pd=4.58
xsinkc   ibiasc  nref    0      0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4  as=0.58  ad=0.58  ps=4.58  pd=4.58
xsinkd   ibiasd  nref    0      0    sky130_fd_pr__nfet_g5v0d10v5  w=2  l=4  as=0.58  ad=0.58  ps=4.58  pd=4.58

* switch gates, K1 on
ven      en_s    0       {vdd}
venb     enb_s   0       0
ren      en_s    en      1k
renb     enb_s   enb     1k

* held node B of the OTAs whose replica is off, kept out of a floating
* operating point by a leak to its usual level
vbhold   bhold   0       1.55
rba      ba      bhold   1g
rbb      bb      bhold   1g
rbd      bd      bhold   1g

* VREF through its source impedance
vvref    vref_s  0       1.4
rvref    vref_s  vref    1k

* ---------------------------------------------------------------------------
* open loop, OUT loaded by 2 pF, K1 and the 2 pF reset-drain line
* ---------------------------------------------------------------------------
vina     ina_s   0       1.4  ac 1
rina     ina_s   ina     1k
vrampa   rampa   0       0
xopen    vref    ina     outa   rampa  ba  ibiasa  en  enb  vdda  0  ota
cout     outa    0       2p
xk1      outa    vrd     en     enb    vdd     0     tgate
cvrd     vrd     0       2p

* ---------------------------------------------------------------------------
* short-circuit output current
* ---------------------------------------------------------------------------
vinb     inb_s   0       1.4  ac 1
rinb     inb_s   inb     1k
vrampb   rampb   0       0
vforceb  outb    0       1.55
xshort   vref    inb     outb   rampb  bb  ibiasb  en  enb  vdd   0  ota

* ---------------------------------------------------------------------------
* output conductance against RST
* ---------------------------------------------------------------------------
* OUT sits 1 mV above B, so the current into B is the replica's alone.
vinc     inc_s   0       1.4
rinc     inc_s   inc     1k
vrampc   rampc   0       3.3
vforcec  outc    0       1.551
vholdc   bc      0       1.55
xsched   vref    inc     outc   rampc  bc  ibiasc  en  enb  vdd   0  ota
* one finger of M1 at the same bias
vm1d     m1d     0       1.551
vm1s     m1s     0       1.55
xm1      m1d     rampc   m1s    0    sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  as=0.06  ad=0.06  ps=0.71  pd=0.71

* ---------------------------------------------------------------------------
* unity feedback through a tgate, for the input offset
* ---------------------------------------------------------------------------
vrampd   rampd   0       0
xfollow  vref    ind     outd   rampd  bd  ibiasd  en  enb  vdd   0  ota
xk1d     outd    ind     en     enb    vdd     0     tgate
cind     ind     0       2p

.control
set num_threads=1

* DC gain and input offset at the input level that puts OUT at 1.55 V
dc vina 1.30 1.50 2m
let gain = -deriv(v(outa))
meas dc vbalance find v(ina) when v(outa)=1.55
meas dc dcgain   find gain   when v(outa)=1.55
if ( vbalance > 1.3 & vbalance < 1.5 & dcgain > 0 )
  echo "dc_gain = $&dcgain"
  echo "vin_balance_v = $&vbalance"
  let ota_offset = (vbalance - 1.4) * 1e3
  echo "ota_offset_mv = $&ota_offset"
else
  echo "dc_gain = nan"
  echo "ota_offset_mv = nan"
end
let balance = vbalance
alter vina dc = balance

* DC gain and supply current over the bias spread
alter iref dc = 0.7u
dc vina 1.30 1.50 2m
let gain = -deriv(v(outa))
let idd = (-i(vcore) - i(vsinka)) * 1e6
meas dc dcgain70 find gain when v(outa)=1.55
meas dc idd70    find idd  when v(outa)=1.55
echo "dc_gain_bias70 = $&dcgain70"
echo "idd_ua_bias70 = $&idd70"
alter iref dc = 1.4u
dc vina 1.30 1.50 2m
let gain = -deriv(v(outa))
let idd = (-i(vcore) - i(vsinka)) * 1e6
meas dc dcgain140 find gain when v(outa)=1.55
meas dc idd140    find idd  when v(outa)=1.55
echo "dc_gain_bias140 = $&dcgain140"
echo "idd_ua_bias140 = $&idd140"
alter iref dc = 1u

* supply current and offset
op
let idd = (-i(vcore) - i(vsinka)) * 1e6
let offset = (v(ind) - v(vref)) * 1e3
let levelx = v(xopen.x)
echo "idd_ua = $&idd"
echo "offset_mv = $&offset"
let leveltail = v(xopen.tail)
let levelfold = v(vdda) - v(xopen.fr)
echo "x_level_v = $&levelx"
echo "tail_v = $&leveltail"
echo "fold_vsd_v = $&levelfold"

* gm and open-loop response
ac dec 40 1k 1g
let gm = abs(i(vforceb)) * 1e6
let magdb = vdb(outa)
let phase = 180 / pi * cph(-v(outa))
meas ac gmlow  find gm at=1k
meas ac gmeff  find gm at=2meg
meas ac ugf    when magdb=0
meas ac phugf  find phase when magdb=0
if ( ugf > 0 & gmeff > 0 )
  let ugfmhz = ugf / 1e6
  echo "gm_eff_us = $&gmeff"
  echo "gm_low_us = $&gmlow"
  echo "ugf_mhz = $&ugfmhz"
  echo "phase_deg = $&phugf"
else
  echo "ugf_mhz = nan"
end

* OTA's own output conductance, replica off
dc vforceb 1.54 1.56 1m
let gself = abs(deriv(i(vforceb))) * 1e6
meas dc goff find gself at=1.55
echo "gout_off_us = $&goff"
set gselfus = "$&goff"

* replica conductance against RST
dc vrampc 2.1 3.4 0.1
let grep = abs(i(vholdc)) / 1m
let gm1 = abs(i(vm1s)) / 1m
let gtotal = (grep * 1e6) + $gselfus
let gratio = grep / gm1
meas dc gout_rst3300_us find gtotal at=3.3
meas dc gout_rst3000_us find gtotal at=3.0
meas dc gout_rst2800_us find gtotal at=2.8
meas dc gout_rst2600_us find gtotal at=2.6
meas dc gout_rst2400_us find gtotal at=2.4
meas dc gout_rst2200_us find gtotal at=2.2
meas dc gratio_rst3300 find gratio at=3.3
meas dc gratio_rst3000 find gratio at=3.0
meas dc gratio_rst2800 find gratio at=2.8
meas dc gratio_rst2600 find gratio at=2.6
meas dc gratio_rst2400 find gratio at=2.4
meas dc gratio_rst2200 find gratio at=2.2
.endc

.end
