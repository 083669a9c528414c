* ------------------------------------------------------------------------
* regulation.sp    control levels of rimreg_analog in regulation
* ------------------------------------------------------------------------
* Enabled, released, half unit steered, trim code 0. The FSM is left out,
* so these benches run without the clock. No calibration stores gz here,
* so it sits at the DC operating point that its off switches leave.

vcal  cal  0 0
veq   eq   0 0
vhalf half 0 {vlogic}
vsoft soft 0 0
vt5   t5   0 0
vt4   t4   0 0
vt3   t3   0 0
vt2   t2   0 0
vt1   t1   0 0
vt0   t0   0 0
vsen  sen  0 {vlogic}
vclk  sclk 0 0
vrst  srst 0 {vlogic}
vskp  sskip 0 0
