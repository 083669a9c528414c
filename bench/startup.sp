* startup: enable to within 2% of the final output at 5 mA, trim included
.include ../netlist/rimreg.sp
.include env.sp

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg
vset  iset  0 5m
bload vout  0 i = v(iset)*min(1, max(v(vout), 0)/0.3)

vclk  sclk  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
vrst  srst  0 pwl(0 0 200n 0 201n {vlogic})
ven   sen   0 pwl(0 0 500n 0 501n {vlogic})
vskp  sskip 0 0

* ---- DAC unit probe ----
* A copy of one DAC unit on a copy of the DAC line. Its current against
* its final value is the line error that every unit carries.
bline lcopy 0  v = v(xdut.xana.idac)
xprb  pd    lcopy vbus vbus sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08
vprb  pd    0     1.2

.control
save v(vlogic) v(vout) v(ready) v(vin) v(vref) v(xdut.xana.idac) v(xdut.xana.ramp) v(xdut.soft) v(xdut.xana.n2) i(vprb)
tran 2n 7.5u
meas tran vfinal avg v(vout) from=7u to=7.5u
meas tran vpk    max v(vout) from=0.5u to=7.5u
let outside = abs(v(vout) - vfinal) gt 0.02*vfinal
let settle_us = 1e6*vecmax(time*outside) - 0.5
let vout_peak_v = vpk

* ready edge: the output there and its worst error after it
meas tran tready when v(ready)={vlogic/2} rise=1
meas tran vready find v(vout) at=tready
let error_after = abs(v(vout) - vfinal)
meas tran worst_after max error_after from=tready to=7.5u
let vout_ready_error_mv = 1000*(vready - vfinal)
let vout_after_ready_mv = 1000*worst_after
let ready_us = 1e6*tready - 0.5

* soft-start ramp against vref where the FSM hands the input back
meas tran tsoft when v(xdut.soft)={vlogic/2} fall=1
let tramp = tsoft - 2n
meas tran vramp find v(xdut.xana.ramp) at=tramp
meas tran vrefh find v(vref) at=tramp
let ramp_end_mv = 1000*(vramp - vrefh)

* n2 headroom at 5 mA
let headroom = v(vin) - v(xdut.xana.n2)
meas tran n2_headroom_v avg headroom from=7u to=7.5u

* DAC line against its final level at the MSB trial (integration 1.75 to 1.85 us)
meas tran line_msb   avg v(xdut.xana.idac) from=1.75u to=1.85u
meas tran line_final avg v(xdut.xana.idac) from=7u    to=7.5u
meas tran imsb   avg i(vprb) from=1.75u to=1.85u
meas tran ifinal avg i(vprb) from=7u to=7.5u
let dac_line_error_mv = 1000*(line_msb - line_final)
let dac_line_error_pct = 100*abs(imsb/ifinal - 1)
print settle_us vout_peak_v ready_us vout_ready_error_mv vout_after_ready_mv ramp_end_mv n2_headroom_v dac_line_error_mv dac_line_error_pct
set wr_singlescale wr_vecnames
wrdata startup.txt v(vout) v(ready)
.endc
