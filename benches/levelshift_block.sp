levelshift_block: delays into a 2 pF gate line and static current
* ----------------------------------------------------------------------------
* levelshift_block.sp   level shifter delays and static current
* ----------------------------------------------------------------------------

.include design/levelshift.spice

* supplies
VDD   vdd   0  {vdd}
VDDL  vddl  0  {vdd_logic}

* sequencer output, 5 ns edges through 1 kOhm
VIN   src   0  PWL(0 0  100n 0  105n {vdd_logic}  600n {vdd_logic}  605n 0)
RIN   src   in 1k

XDUT  in out outb vddl vdd 0 levelshift

* gate line and local inverse
COUT  out   0  2p
COUTB outb  0  0.1p

.control
set num_threads=1
tran 0.05n 1200n

let half_in  = v(vddl)[0] / 2
let half_out = v(vdd)[0] / 2
meas tran rise_s trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran fall_s trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1

* idle windows end 10 ns before the next edge
let supply = -i(vdd) - i(vddl)
meas tran idle_high avg supply from=300n to=590n
meas tran idle_low  avg supply from=900n to=1190n

let worst_idle = abs(idle_high)
if abs(idle_low) > worst_idle
  let worst_idle = abs(idle_low)
end

let delay_rise_ns     = rise_s * 1e9
let delay_fall_ns     = fall_s * 1e9
let static_current_na = worst_idle * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "static_current_na = $&static_current_na"
.endc

.end
