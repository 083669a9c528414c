* clockstop: the clock stops in the middle of the soft start
* ------------------------------------------------------------------------
* The search ends and the FSM enters the soft start at 3.15 us; the clock
* stops at 3.4 us, while low, after the third soft-start edge, and never
* restarts.
* The input then stays on the ramp, which ends at vref, so vout must rise
* to its regulated level and stay there, and ready must stay low. vout's
* excursion above its final value is printed; the ramp's landing gives
* the same overshoot as with the clock running (row startup_peak), so
* the row on it is the specification's 1.85 V peak, from vout_peak_v.
.include ../netlist/rimreg.sp
.include env.sp
.param iload=5m
.csparam half_logic = {vlogic/2}

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg
vset  iset  0 {iload}
bload vout  0 i = v(iset)*min(1, max(v(vout), 0)/0.3)

vraw  sraw  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
bclk  sclk  0 v = (time > 3.4u) ? 0 : v(sraw)
vrst  srst  0 pwl(0 0 200n 0 201n {vlogic})
ven   sen   0 pwl(0 0 500n 0 501n {vlogic})
vskp  sskip 0 0

.control
save v(vout) v(ready) v(vlogic) v(xdut.soft)
tran 2n 7u
* the soft start must have begun before the clock stopped
meas tran tsoft when v(xdut.soft)={vlogic/2} rise=1
meas tran vfinal avg v(vout) from=6.5u to=7u
meas tran vpk    max v(vout) from=0.5u to=7u
meas tran rdy    max v(ready) from=0.5u to=7u
let soft_before_stop = (tsoft lt 3.4e-6)
let vout_over_final_mv = 1000*(vpk - vfinal)
let vout_peak_v = vpk
let vout_final_error_mv = 1000*(vfinal - 1.8)
let ready_high = rdy gt half_logic
let soft_not_reached = 1 - soft_before_stop
print vout_over_final_mv vout_peak_v vout_final_error_mv ready_high soft_not_reached
.endc
