* quiescent: supply current after release with no load and the clock stopped
* The clock stops at 4.5 us, after ready, and the supply current is averaged
* once the regulator has settled. The bench's 1 uA bias comes from vin and
* is counted where it enters the IP.
.include ../netlist/rimreg.sp
.include env.sp

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg

vraw  sraw  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
bclk  sclk  0 v = time < 4.5u ? v(sraw) : 0
vrst  srst  0 pwl(0 0 200n 0 201n {vlogic})
ven   sen   0 pwl(0 0 500n 0 501n {vlogic})
vskp  sskip 0 0

.control
tran 2n 8u
meas tran tready when v(ready)={vlogic/2} rise=1
meas tran isup avg i(vamm) from=7u to=8u
meas tran ibia avg i(vbam) from=7u to=8u
let iq_ua = 1e6*(isup + ibia)
let ready_us = 1e6*tready - 0.5
print iq_ua ready_us
.endc
