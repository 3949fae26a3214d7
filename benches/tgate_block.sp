* tgate_block: on resistance and charge injection of the transmission gate
* ---------------------------------------------------------------------------
* tgate_block.sp  transmission gate on resistance and charge injection
* ---------------------------------------------------------------------------

.include design/tgate.spice
.option num_threads=1

* ---------------------------------------------------------------------------
* on resistance, EN high
* ---------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
ven      en_s   0      {vdd}
venb     enb_s  0      0
ren      en_s   en     1k
renb     enb_s  enb    1k
* vdrop holds B 1 mV below A, so its current is the gate's current
va       a      0      1.55
vdrop    a      b      1m
xon      a      b      en  enb  vdd  0  tgate

* ---------------------------------------------------------------------------
* charge injection into 2 pF as the gate opens
* ---------------------------------------------------------------------------
vlevel   lev    0      1.55
rsource  lev    qa     1k
ven2     en2_s  0      pwl(0 {vdd} 200n {vdd} 205n 0)
venb2    enb2_s 0      pwl(0 0 200n 0 205n {vdd})
ren2     en2_s  en2    1k
renb2    enb2_s enb2   1k
xopen    qa     qb     en2  enb2  vdd  0  tgate
cload    qb     0      2p

.control
set num_threads=1

dc va 0.9 2.6 0.05
let ron = 1m / abs(i(vdrop))
meas dc ron_1000  find ron at=1.0
meas dc ron_1550  find ron at=1.55
meas dc ron_2500  find ron at=2.5
meas dc ron_worst max  ron from=1.0 to=2.5
if ( ron_1000 > 0 & ron_1550 > 0 & ron_2500 > 0 & ron_worst > 0 )
  echo "ron_ohm_1000 = $&ron_1000"
  echo "ron_ohm_1550 = $&ron_1550"
  echo "ron_ohm_2500 = $&ron_2500"
  echo "ron_max_ohm = $&ron_worst"
else
  echo "ron_ohm_1550 = nan"
end

tran 0.1n 600n
meas tran vbefore find v(qb) at=190n
meas tran vafter  find v(qb) at=590n
let qinj = 2p * (vafter - vbefore) * 1e15
if ( vbefore > 1.5 & vbefore < 1.6 )
  echo "qinj_fc = $&qinj"
else
  echo "qinj_fc = nan"
end
.endc

.end
