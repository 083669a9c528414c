* loadstep: 0.1 to 5 mA and back with 1 us edges, at 1 mA regulation
.include ../netlist/rimreg_analog.sp
.include env.sp
.include regulation.sp

xdut  vin 0 vlogic vref ibias vout vout vout vout en cal eq half soft t5 t4 t3 t2 t1 t0 dec rimreg_analog
iload vout 0 pwl(0 100u 4u 100u 5u 5m 9u 5m 10u 100u)


.control
tran 2n 14u
meas tran vbefore avg v(vout) from=3.5u to=4u
meas tran vlow    min v(vout) from=4u  to=9u
meas tran vmid    avg v(vout) from=8.5u to=9u
meas tran vhigh   max v(vout) from=9u  to=14u
let undershoot_mv = 1000*(vbefore - vlow)
let overshoot_mv  = 1000*(vhigh - vmid)
let load_regulation_mv = 1000*(vmid - vbefore)
print undershoot_mv overshoot_mv load_regulation_mv
set wr_singlescale wr_vecnames
wrdata loadstep.txt v(vout)
.endc
