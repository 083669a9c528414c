* gap: a second enable 0.5 us after the first burst, vout still high
.include ../netlist/rimreg.sp
.include env.sp

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg
vset  iset  0 100u
bload vout  0 i = v(iset)*min(1, max(v(vout), 0)/0.3)

vclk  sclk  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
vrst  srst  0 pwl(0 0 200n 0 201n {vlogic})
ven   sen   0 pwl(0 0 500n 0 501n {vlogic} 4.5u {vlogic} 4.501u 0 5u 0 5.001u {vlogic})
vskp  sskip 0 0

.control
tran 2n 10.1u
meas tran vgap find v(vout) at=5u
meas tran vpk  max v(vout) from=5u to=10.1u
meas tran vend avg v(vout) from=9.6u to=10.1u
let vout_at_enable_v = vgap
let vout_peak_v = vpk
let vout_error_mv = 1000*(vend - 1.8)
print vout_at_enable_v vout_peak_v vout_error_mv
.endc
