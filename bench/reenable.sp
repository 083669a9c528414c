* reenable: a second enable after {off_time} of power-down at {iload}
* ------------------------------------------------------------------------
* The first burst runs from 0.5 to 4.5 us, 0.15 us past its ready. With
* little load vout would keep most of its charge through the power-down,
* so the rows hold every enable to the time and band of a cold one.
.include ../netlist/rimreg.sp
.include env.sp
.param iload=0
.param off_time=5e-7
.param second=4.5e-6
.csparam ten2 = {second + off_time}
.csparam tend = {second + off_time + 5.5e-6}
.csparam half_logic = {vlogic/2}

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg
vset  iset  0 {iload}
bload vout  0 i = v(iset)*min(1, max(v(vout), 0)/0.3)

vclk  sclk  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
vrst  srst  0 pwl(0 0 200n 0 201n {vlogic})
ven   sen   0 pwl(0 0 500n 0 501n {vlogic} {second} {vlogic} {second + 1n} 0
+                {second + off_time} 0 {second + off_time + 1n} {vlogic})
vskp  sskip 0 0

.control
save v(vout) v(ready) v(vlogic)
tran 2n $&tend
let tfrom = ten2 + 1n
let tlast = tend - 0.5u
meas tran ven2   find v(vout) at=tfrom
meas tran vfinal avg  v(vout) from=tlast to=tend
meas tran vpk    max  v(vout) from=tfrom to=tend

* enable to the last exit from the 2 % band
let outside = (abs(v(vout) - vfinal) gt 0.02*vfinal)*(time gt ten2)
let late = vecmax(time*outside) - ten2
let settle_us = 1e6*late*(late gt 0)

* second ready edge: the output there and its worst error after it
meas tran tready when v(ready)=half_logic rise=2
meas tran vready find v(vout) at=tready
let error_after = abs(v(vout) - vfinal)
meas tran worst_after max error_after from=tready to=tend
let ready_us = 1e6*(tready - ten2)

let vout_at_enable_v = ven2
let vout_peak_v = vpk
let vout_ready_error_mv = 1000*(vready - vfinal)
let vout_after_ready_mv = 1000*worst_after
let vout_error_mv = 1000*(vfinal - 1.8)
print vout_at_enable_v settle_us ready_us vout_ready_error_mv vout_after_ready_mv vout_peak_v vout_error_mv
set wr_singlescale wr_vecnames
wrdata reenable.txt v(vout) v(ready)
.endc
