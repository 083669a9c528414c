* nologic: vin up with the logic rail off
* The vlogic source of env.sp is set to 0 V before the run, so the FSM, the
* kit drivers and the input inverters of the level shifters are unpowered.
* Every shifter must then hold its control inactive, which leaves the
* regulator in power-down with vout at 0 V. No load is placed, so a pass
* device that leaked would show as a rise of vout across the divider.
.include ../netlist/rimreg.sp
.include env.sp

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg

vclk  sclk  0 0
vrst  srst  0 0
ven   sen   0 0
vskp  sskip 0 0

.control
alter vlg dc = 0
tran 2n 5u
meas tran vlogic_peak max v(vlogic)
meas tran vpeak max v(vout)
meas tran isup avg i(vamm) from=4u to=5u
meas tran ibia avg i(vbam) from=4u to=5u
let vout_peak_mv = 1000*vpeak
let ioff_na = 1e9*(isup + ibia)

* shifter outputs that left the inactive level at any time
let half_vin = v(vin)[0] / 2
let controls_active = 0
foreach control en_h cal_h eq_h half_h soft_h s m4 m3 m2 m1 m0
  meas tran peak max v(xdut.xana.$control) > /dev/null
  let controls_active = controls_active + (peak gt half_vin)
end

print vlogic_peak vout_peak_mv ioff_na controls_active
.endc
