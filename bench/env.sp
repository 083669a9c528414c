* ------------------------------------------------------------------------
* env.sp    bench surroundings of rimreg: supplies, bias, drivers, load
* ------------------------------------------------------------------------
* Nodes named here are the bench's own: vsup is the supply before its
* 0.5 ohm, vrefs the 1.2 V reference before its 5 kOhm, and sclk, sen,
* srst and sskip the ideal stimuli ahead of the kit drivers. vamm and vbam
* read the current into the IP's vin and ibias pins, so the current of
* the bench's own mirror reference is never counted as the IP's.

* KLU solves the matrix of the extracted core about 1.7 times faster than
* the default sparse solver, with the same trimmed offset to 0.01 uV
* (trim, typical sample 4).
.option klu

* ---- supplies and reference ----
.param supply_ac=0
vsup  vsup  0     dc {vdd} ac {supply_ac}
rsup  vsup  vbus  0.5
vamm  vbus  vin   0
vlg   vlogic 0    {vlogic}
vrs   vrefs 0     1.2
rref  vrefs vref  5k

* ---- 1 uA bias through a PMOS mirror on vin ----
* The mirror is not cascoded, so its output follows the voltage across
* xbm2 and runs above 1 uA at fast_hot.
iref  bmir  0     1u
xbm1  bmir  bmir  vbus vbus sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm2  bout  bmir  vbus vbus sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vbam  bout  ibias 0

* ---- logic inputs: clock through its source resistance, the rest through kit cells ----
* The clock pin drives only the FSM's input bridge, so its source is the
* 1 ns-edge pulse through 500 Ohm, about a kit buf_2's output resistance
* at 1.8 V. A buf_2 here switched its own inner nodes at every edge for
* nothing that the regulator sees, and cost 40 % of the time points of the
* trim bench (first 3 us of trim at typical: 7245 points, 157 s, against
* 5330 points, 93 s, through the resistor).
rdclk sclk  clk   500
xden  sen   0 0 vlogic vlogic en       sky130_fd_sc_hd__buf_2
xdrst srst  0 0 vlogic vlogic rst_n    sky130_fd_sc_hd__buf_2
xdsk  sskip 0 0 vlogic vlogic cal_skip sky130_fd_sc_hd__buf_2

* ---- on-chip load ----
xcl   vout  0     sky130_fd_pr__cap_mim_m3_1 w=316 l=316
