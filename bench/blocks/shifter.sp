* ------------------------------------------------------------------------
* shifter.sp    block bench of the level shifter
* ------------------------------------------------------------------------

.csparam half_vin   = {vdd / 2}
.csparam half_logic = {vlogic / 2}

* ------------------------------------------------------------------------
* supplies and drive
* ------------------------------------------------------------------------

vvin   vin    0 {vdd}
vvlg   vlogic 0 {vlogic}
vdrive in     0 pulse(0 {vlogic} 20n 1n 1n 599n 1200n)

* ------------------------------------------------------------------------
* devices under test
* ------------------------------------------------------------------------

xdut in out outb vin vlogic 0 rimreg_shifter
cout  out  0 60f
coutb outb 0 60f

* ------------------------------------------------------------------------
* figures
* ------------------------------------------------------------------------

.control
* a 0.1 ns step gives the delay within 2 ps of a 0.02 ns step at typical
tran 0.1n 1200n

meas tran t_out_rise  trig v(in) val=$&half_logic rise=1 targ v(out)  val=$&half_vin rise=1 > /dev/null
meas tran t_out_fall  trig v(in) val=$&half_logic fall=1 targ v(out)  val=$&half_vin fall=1 > /dev/null
meas tran t_outb_fall trig v(in) val=$&half_logic rise=1 targ v(outb) val=$&half_vin fall=1 > /dev/null
meas tran t_outb_rise trig v(in) val=$&half_logic fall=1 targ v(outb) val=$&half_vin rise=1 > /dev/null

* leakage windows start well after each edge has settled
let supply = -i(vvin) - i(vvlg)
meas tran i_high avg supply from=400n  to=600n  > /dev/null
meas tran i_low  avg supply from=1000n to=1200n > /dev/null

let tpd_out_rise_ns  = 1e9 * t_out_rise
let tpd_out_fall_ns  = 1e9 * t_out_fall
let tpd_outb_rise_ns = 1e9 * t_outb_rise
let tpd_outb_fall_ns = 1e9 * t_outb_fall
let tpd_out_ns  = (t_out_rise gt t_out_fall) * tpd_out_rise_ns + (t_out_rise le t_out_fall) * tpd_out_fall_ns
let tpd_outb_ns = (t_outb_rise gt t_outb_fall) * tpd_outb_rise_ns + (t_outb_rise le t_outb_fall) * tpd_outb_fall_ns
let tpd_ns      = (tpd_out_ns gt tpd_outb_ns) * tpd_out_ns + (tpd_out_ns le tpd_outb_ns) * tpd_outb_ns
let leak_high_na = 1e9 * i_high
let leak_low_na  = 1e9 * i_low
let leak_na      = (i_high gt i_low) * leak_high_na + (i_high le i_low) * leak_low_na

print tpd_out_rise_ns tpd_out_fall_ns tpd_outb_rise_ns tpd_outb_fall_ns
print tpd_out_ns tpd_outb_ns tpd_ns
print leak_high_na leak_low_na leak_na
.endc

.end
