* ------------------------------------------------------------------------
* trim_setup.sp    enables at 1 mA: reset code, search, probed search
* ------------------------------------------------------------------------
* The first enable reuses the reset code with cal_skip, so its offset is
* the untrimmed one with the half unit dumped. The second enable searches.
* The search is read 3 us after its release: the slowest tail seen, a
* slow_cold sample, falls with a time constant near 0.3 us. The reset code
* is read about 2 us after its release, which is enough for a figure that
* is only reported.
*
* A third enable, after the regulated read, searches again with 1 uA fed
* into the feedback-side input, a few mV across its select gate. Its
* decisions against those of the second search give the comparator's
* gain to the input, so its threshold can be stated in mV. The probe is
* zero until 9.36 us, and its sign follows the stored sign bit so that it
* pulls the search towards code zero, away from the ends of the DAC.

.option reltol=1e-4

xdut  vin 0 vlogic vout vref ibias en cal_skip clk rst_n ready c5 c4 c3 c2 c1 c0 rimreg
vset  iset  0 1m
bload vout  0 i = v(iset)*min(1, max(v(vout), 0)/0.3)

vclk  sclk  0 pulse(0 {vlogic} 50n 1n 1n 49n 100n)
vrst  srst  0 pwl(0 0 150n 0 151n {vlogic})
ven   sen   0 pwl(0 0 300n 0 301n {vlogic} 3.2u {vlogic} 3.201u 0 3.5u 0 3.501u {vlogic}
+                9.35u {vlogic} 9.351u 0 9.45u 0 9.451u {vlogic})
bprb  0 xdut.xana.xcore.inp i = 1u * (v(c5) > 0.5*vlogic ? 1 : -1) * min(max((time - 9.36u)/40n, 0), 1)
vskp  sskip 0 pwl(0 {vlogic} 3.3u {vlogic} 3.301u 0)
