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

* Eleven shifters, as many as the regulator has, sit on their own vin
* source with vlogic and in at 0 V from the start. Each one draws its own
* mismatch in a sample.
vvin2 vin2 0 {vdd}
xdown1  0 down1  downb1  vin2 0 0 rimreg_shifter
xdown2  0 down2  downb2  vin2 0 0 rimreg_shifter
xdown3  0 down3  downb3  vin2 0 0 rimreg_shifter
xdown4  0 down4  downb4  vin2 0 0 rimreg_shifter
xdown5  0 down5  downb5  vin2 0 0 rimreg_shifter
xdown6  0 down6  downb6  vin2 0 0 rimreg_shifter
xdown7  0 down7  downb7  vin2 0 0 rimreg_shifter
xdown8  0 down8  downb8  vin2 0 0 rimreg_shifter
xdown9  0 down9  downb9  vin2 0 0 rimreg_shifter
xdown10 0 down10 downb10 vin2 0 0 rimreg_shifter
xdown11 0 down11 downb11 vin2 0 0 rimreg_shifter
cdown1  down1  0 60f
cdown2  down2  0 60f
cdown3  down3  0 60f
cdown4  down4  0 60f
cdown5  down5  0 60f
cdown6  down6  0 60f
cdown7  down7  0 60f
cdown8  down8  0 60f
cdown9  down9  0 60f
cdown10 down10 0 60f
cdown11 down11 0 60f
cdownb1  downb1  0 60f
cdownb2  downb2  0 60f
cdownb3  downb3  0 60f
cdownb4  downb4  0 60f
cdownb5  downb5  0 60f
cdownb6  downb6  0 60f
cdownb7  downb7  0 60f
cdownb8  downb8  0 60f
cdownb9  downb9  0 60f
cdownb10 downb10 0 60f
cdownb11 downb11 0 60f

* A twelfth is active when its vlogic falls at 100 ns, with in tied to that
* rail, and must have turned inactive 1 us later.
vvin3  vin3    0 {vdd}
vvlg3  vlogic3 0 pwl(0 {vlogic} 100n {vlogic} 110n 0)
xfall  vlogic3 fall fallb vin3 vlogic3 0 rimreg_shifter
cfall  fall  0 60f
cfallb fallb 0 60f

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
meas tran i_down avg i(vvin2) from=1000n to=1200n > /dev/null

* outputs not inactive, over the whole run for the eleven and over the
* last 100 ns for the one whose vlogic fell
let outputs_not_inactive = 0
let k = 1
while k le 11
  meas tran peak   max v(down{$&k})  > /dev/null
  meas tran trough min v(downb{$&k}) > /dev/null
  let outputs_not_inactive = outputs_not_inactive + (peak gt half_vin) + (trough lt half_vin)
  let k = k + 1
end
meas tran peak   max v(fall)  from=1100n to=1200n > /dev/null
meas tran trough min v(fallb) from=1100n to=1200n > /dev/null
let outputs_not_inactive = outputs_not_inactive + (peak gt half_vin) + (trough lt half_vin)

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
let leak_no_vlogic_na = -1e9 * i_down / 11

print tpd_out_rise_ns tpd_out_fall_ns tpd_outb_rise_ns tpd_outb_fall_ns
print tpd_out_ns tpd_outb_ns tpd_ns
print leak_high_na leak_low_na leak_na leak_no_vlogic_na
print outputs_not_inactive
.endc

.end
