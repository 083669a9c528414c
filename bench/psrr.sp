* psrr: supply rejection at 1 mA, from vin through its 0.5 ohm to vout
.include ../netlist/rimreg_analog.sp
.include env.sp
.include regulation.sp
.param supply_ac=1

xdut  vin 0 vlogic vref ibias vout vout vout vout en cal eq half soft t5 t4 t3 t2 t1 t0 dec rimreg_analog
iload vout 0 1m


.control
ac dec 20 1 10meg
meas ac gain_dc   find vdb(vout) at=10
meas ac gain_100k find vdb(vout) at=100k
meas ac gain_1meg find vdb(vout) at=1meg
let psrr_dc_db   = -gain_dc
let psrr_100k_db = -gain_100k
let psrr_1meg_db = -gain_1meg
print psrr_dc_db psrr_100k_db psrr_1meg_db
set wr_singlescale wr_vecnames
wrdata psrr.txt v(vout)
.endc
