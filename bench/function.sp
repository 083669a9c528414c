* function: whole regulator, enable and trim, then 0.1, 1 and 5 mA
.include ../netlist/rimreg.sp
.include env.sp

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg

* ---- stimuli ----
vclk  sclk  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
vrst  srst  0 pwl(0 0 200n 0 201n {vlogic})
ven   sen   0 pwl(0 0 500n 0 501n {vlogic})
vskp  sskip 0 0
vset  iset  0 pwl(0 100u 4.7u 100u 4.9u 1m 5.7u 1m 5.9u 5m 7.2u 5m)
bload vout  0 i = v(iset)*min(1, max(v(vout), 0)/0.3)

.control
tran 2n 7.2u
meas tran v01  avg v(vout) from=4.4u to=4.7u
meas tran v1   avg v(vout) from=5.4u to=5.7u
meas tran v5   avg v(vout) from=6.9u to=7.2u
meas tran vpk  max v(vout) from=0.5u to=4.7u
meas tran tready when v(ready)={vlogic/2} rise=1
meas tran vready find v(vout) at=tready
let error_after = abs(v(vout) - v01)
meas tran worst_after max error_after from=tready to=4.7u
let e01 = 1000*(v01 - 1.8)
let e1  = 1000*(v1  - 1.8)
let e5  = 1000*(v5  - 1.8)
let worst = e01
if abs(e1) > abs(worst)
  let worst = e1
end
if abs(e5) > abs(worst)
  let worst = e5
end
let vout_error_mv = worst
let vout_peak_v = vpk
let ready_us = tready*1e6 - 0.5
let vout_ready_error_mv = 1000*(vready - v01)
let vout_after_ready_mv = 1000*worst_after
print vout_error_mv vout_peak_v ready_us vout_ready_error_mv vout_after_ready_mv e01 e1 e5
.endc
