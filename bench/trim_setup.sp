* ------------------------------------------------------------------------
* trim_setup.sp    two searches at 1 mA, the second probed
* ------------------------------------------------------------------------
* The first enable is the first after reset, with the bias lines starting
* from their power-down levels, as at each enable after a power-down
* between bursts. It searches with no probe, and its regulated offset is
* read from 5.9 to 6.2 us, 3 us after its release: the slowest tail seen,
* a slow_cold sample, falls with a time constant near 0.3 us. An earlier
* bench read a second enable 100 ns after the first, which hid a wrong
* sign decision of a cold enable (design failures, item 34). en falls at
* 6.2 us for 100 ns, while 1 uA starts to flow into the feedback-side
* input, a few mV across its select gate, and the second enable searches
* with that probe.
* The two sets of decisions give the comparator's gain to the code and to
* the input, so bench/comparator.py states in mV its threshold at the
* trimmed code and the untrimmed offset it saw at code zero.

.option reltol=1e-4

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg
vset  iset  0 1m
bload vout  0 i = v(iset)*min(1, max(v(vout), 0)/0.3)

vclk  sclk  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
vrst  srst  0 pwl(0 0 150n 0 151n {vlogic})
ven   sen   0 pwl(0 0 300n 0 301n {vlogic} 6.2u {vlogic} 6.201u 0 6.3u 0 6.301u {vlogic})
bprb  0 xdut.xana.xcore.inp i = 1u * min(max((time - 6.2u)/50n, 0), 1)
vskp  sskip 0 0
