* trim: input offset after the search, the output at 1 mA, the stage-1 balance, and through bench/comparator.py the offset before trim and the comparator threshold
.include ../netlist/rimreg.sp
.include env.sp
.include trim_setup.sp

.control
tran 2n 8.9u
let diff = v(xdut.xana.xcore.inp) - v(xdut.xana.xcore.inm)
let stage1 = v(xdut.xana.xcore.n1) - v(xdut.xana.xcore.d1)
meas tran offa avg diff from=5.9u to=6.2u
meas tran n1a  avg stage1 from=5.9u to=6.2u
meas tran vreg avg v(vout) from=5.9u to=6.2u
let offset_after_mv  = 1000*offa
let vout_error_mv    = 1000*(vreg - 1.8)
let n1_d1_mv         = 1000*n1a
* The comparator balances stage 1 at n1 = d1, while regulation leaves n1
* where stage 2 needs it. Their difference in input terms is n1 - d1 over
* the stage-1 gain, which row stage1_gain holds at 80 or more (bench loop),
* so dividing by 80 bounds it.
let finite_gain_bound_mv = abs(n1_d1_mv)/80
print offset_after_mv vout_error_mv n1_d1_mv finite_gain_bound_mv

* ---- decisions of both searches, for bench/comparator.py ----
let equalise = v(xdut.eq)
let stage2   = v(xdut.xana.n2)
let halfunit = v(xdut.half)
let code5    = v(xdut.t5)
let code4    = v(xdut.t4)
let code3    = v(xdut.t3)
let code2    = v(xdut.t2)
let code1    = v(xdut.t1)
let code0    = v(xdut.t0)
set wr_singlescale
set wr_vecnames
wrdata decisions.txt equalise stage2 diff halfunit code5 code4 code3 code2 code1 code0
.endc
