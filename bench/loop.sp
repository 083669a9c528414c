* loop: loop gain of the regulator and of its two Miller loops at {iload}
* Each loop is broken by a Tian probe at a tap of vout. The global loop
* is measured with everything closed. The Cc1 loop is measured with the
* divider and Cc0 taps opened for AC (1 H in series, 1 F to ground, which
* keeps every DC current), and the Cc0 loop with the divider tap opened,
* so each local loop is shown stable on its own, innermost first.
.include ../netlist/rimreg_analog.sp
.include env.sp
.include regulation.sp
.param iload=1m
.param tg_v=1 tg_i=0 t0_v=0 t0_i=0 t1_v=0 t1_i=0 og=0 o0=0

xdut  vin 0 vlogic vref ibias vout vsense vc0 vc1 en cal eq half soft t5 t4 t3 t2 t1 t0 dec rimreg_analog
iload vout 0 {iload}


* ---- taps: opening elements, then the Tian probe ----
lg    vout  yg    {og*1 + (1-og)*1n}
vbrkg vsense yg   dc 0 ac {tg_v}
ibrkg 0     yg    dc 0 ac {tg_i}
cg    vsense 0    {og*1 + 1e-18}
l0    vout  y0    {o0*1 + (1-o0)*1n}
vbrk0 vc0   y0    dc 0 ac {t0_v}
ibrk0 0     y0    dc 0 ac {t0_i}
c0    vc0   0     {o0*1 + 1e-18}
l1    vout  y1    1n
vbrk1 vc1   y1    dc 0 ac {t1_v}
ibrk1 0     y1    dc 0 ac {t1_i}

.control
set wr_singlescale

* gains from the input pair to n1 and n2 at 1 mHz, below the Miller loops
ac lin 1 1m 1m
let input = v(xdut.xcore.inp) - v(xdut.xcore.inm)
let stage1_gain_db = db(v(xdut.xcore.n1)/input)
let to_n2_db = db(v(xdut.n2)/input)
print stage1_gain_db to_n2_db

* global loop, everything closed
ac dec 40 100 300meg
let vx = v(vsense)
let vy = v(yg)
set run = $curplot
alterparam tg_v=0
alterparam tg_i=1
reset
ac dec 40 100 300meg
let ib = i(vbrkg)
let vx = {$run}.vx
let vy = {$run}.vy
wrdata global.txt vx vy ib

* Cc1 loop, divider and Cc0 taps opened
alterparam tg_i=0
alterparam og=1
alterparam o0=1
alterparam t1_v=1
reset
ac dec 40 100 300meg
let vx = v(vc1)
let vy = v(y1)
set run = $curplot
alterparam t1_v=0
alterparam t1_i=1
reset
ac dec 40 100 300meg
let ib = i(vbrk1)
let vx = {$run}.vx
let vy = {$run}.vy
wrdata cc1.txt vx vy ib

* Cc0 loop, divider tap opened
alterparam t1_i=0
alterparam o0=0
alterparam t0_v=1
reset
ac dec 40 100 300meg
let vx = v(vc0)
let vy = v(y0)
set run = $curplot
alterparam t0_v=0
alterparam t0_i=1
reset
ac dec 40 100 300meg
let ib = i(vbrk0)
let vx = {$run}.vx
let vy = {$run}.vy
wrdata cc0.txt vx vy ib
.endc
