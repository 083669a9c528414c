* ------------------------------------------------------------------------
* trim_setup.sp    two searches at 1 mA, the first probed
* ------------------------------------------------------------------------
* The first enable searches with 1 uA fed into the feedback-side input, a
* few mV across its select gate, and the second searches with none. The
* two sets of decisions give the comparator's gain to the code and to the
* input, so bench/comparator.py states in mV its threshold at the trimmed
* code and the untrimmed offset it saw at code zero. The probe falls to
* zero from 2.78 to 2.82 us, after the first search's last decision. The
* second search is read
* 3 us after its release: the slowest tail seen, a slow_cold sample,
* falls with a time constant near 0.3 us.

.option reltol=1e-4

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg
vset  iset  0 1m
bload vout  0 i = v(iset)*min(1, max(v(vout), 0)/0.3)

vclk  sclk  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
vrst  srst  0 pwl(0 0 150n 0 151n {vlogic})
ven   sen   0 pwl(0 0 300n 0 301n {vlogic} 2.8u {vlogic} 2.801u 0 2.9u 0 2.901u {vlogic})
bprb  0 xdut.xana.xcore.inp i = 1u * min(max((time - 0.2u)/50n, 0), 1) * min(max((2.82u - time)/40n, 0), 1)
vskp  sskip 0 0
