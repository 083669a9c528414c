* ------------------------------------------------------------------------
* shifter_off.sp    level shifters with vlogic down
* ------------------------------------------------------------------------

.csparam half_vin = {vdd / 2}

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
* Nothing switches but the twelfth shifter's vlogic, so a 1 ns step serves.
tran 1n 1200n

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

let leak_no_vlogic_na = -1e9 * i_down / 11
print leak_no_vlogic_na
print outputs_not_inactive
.endc

.end
