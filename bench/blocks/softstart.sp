* ------------------------------------------------------------------------
* softstart.sp    ramp, settling and supply current of rimreg_softstart
* ------------------------------------------------------------------------

.csparam half_vdd = {vdd / 2}

* ----------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------

* The tail diode has its own supply, so i(vvin) is the block alone.
vvin   vin    0 {vdd}
vbias  vbias  0 {vdd}
vref   vrefs  0 1.2
rref   vrefs  vref 5k
xtd    itail  itail  vbias vbias sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08 ps=7.08
iref   itail  0 1u

* ----------------------------------------------------------------------
* Controls, 2 ns edges
* ----------------------------------------------------------------------

* time (us)      hold selramp selvref
*    0-0.995      1     0       1       calibration
*    1-4          0     1       0       soft start, clock stopped
*    4.005-7      0     0       1       regulation
*    7-8          1     0       1       power-down
vhold  hold      0 pwl(0 {vdd} 1u {vdd} 1.002u 0 7u 0 7.002u {vdd})
vsel   selramp   0 pwl(0 0 1u 0 1.002u {vdd} 4u {vdd} 4.002u 0)
vselb  selramp_b 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 4u 0 4.002u {vdd})
vsv    selvref   0 pwl(0 {vdd} 0.993u {vdd} 0.995u 0 4.005u 0 4.007u {vdd})
vsvb   selvref_b 0 pwl(0 0 0.993u 0 0.995u {vdd} 4.005u {vdd} 4.007u 0)

* ----------------------------------------------------------------------
* Device under test and the inm load
* ----------------------------------------------------------------------

xdut vin 0 vref itail selramp selramp_b hold ramp rimreg_softstart

* Transmission gates and the two halves of the stage-1 input device. inm
* sits on vref until just before selramp rises, as in the IP.
vtl    tl     0 2.5
vdl    dl     0 0.9
xgn    inm  selramp   ramp  0      sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgp    inm  selramp_b ramp  vbias  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvn    inm  selvref   vref  0      sky130_fd_pr__nfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvp    inm  selvref_b vref  vbias  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1    sl   inm       tl    tl     sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2   ad=2.9  as=2.9  pd=20.6 ps=20.6
xl2    dl   inm       sl    tl     sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2   ad=2.9  as=2.9  pd=20.6 ps=20.6
cwm    inm  0 5f

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------

.control
save v(ramp) v(vref) v(selramp) i(vvin)
tran 1n 8u 0 2n

* end error 0.45 us after selramp rises, drift until it falls at 4 us
meas tran t_on when v(selramp)=$&half_vdd rise=1 > /dev/null
let t_end  = t_on + 0.45u
let t_late = 3.99u
meas tran ramp_end  find v(ramp) at=$&t_end  > /dev/null
meas tran vref_end  find v(vref) at=$&t_end  > /dev/null
meas tran ramp_late find v(ramp) at=$&t_late > /dev/null
meas tran vref_late find v(vref) at=$&t_late > /dev/null
let ramp_error_mv = 1000 * (ramp_end - vref_end)
let ramp_drift_mv = 1000 * (ramp_late - vref_late) - ramp_error_mv

* settling, the last time outside 10 mV of vref while selramp is high
let error = v(ramp) - v(vref)
let on_window = (time gt t_on) * (time lt t_late)
let outside = on_window * (abs(error) gt 0.01)
let settle_ns = 1e9 * (vecmax(time * outside) - t_on)

* peak against vref, and overshoot beyond the settled level
let peak_error_mv = 1000 * vecmax(on_window * error - (1 - on_window))
let rise_mv       = 1000 * (vecmax(on_window * v(ramp)) - ramp_late)
let overshoot_mv  = 0.5 * (rise_mv + abs(rise_mv))

* slope from 20 to 80 % of vref, and the delay of the line through them
meas tran t20 when v(ramp)=0.24 rise=1 > /dev/null
meas tran t80 when v(ramp)=0.96 rise=1 > /dev/null
let slope_v_per_us = 0.72e-6 / (t80 - t20)
let ramp_delay_ns  = 1e9 * (t20 - t_on) - 240 / slope_v_per_us

* vref disturbance from 10 ns after hand-over, the input then being on vref
let late_window = (time gt 4.01u) * (time lt 4.5u)
let vref_handover_mv = 1000 * vecmax(late_window * abs(v(vref) - 1.2))

* supply current of the block
let supply = -i(vvin)
meas tran i_slew avg supply from=1.05u to=1.3u  > /dev/null
meas tran i_on   avg supply from=2u    to=3.99u > /dev/null
meas tran i_reg  avg supply from=6.5u  to=7u    > /dev/null
meas tran i_cal  avg supply from=0.5u  to=1u    > /dev/null
meas tran i_pd   avg supply from=7.5u  to=8u    > /dev/null
let on_slew_ua  = 1e6 * i_slew
let on_ua       = 1e6 * i_on
let off_reg_na  = 1e9 * i_reg
let off_hold_na = 1e9 * ((i_cal gt i_pd) * i_cal + (i_cal le i_pd) * i_pd)
let off_na      = (off_reg_na gt off_hold_na) * off_reg_na + (off_reg_na le off_hold_na) * off_hold_na

* ramp in calibration and power-down
let hold_window  = ((time gt 0.5u) * (time lt 1u)) + (time gt 7.5u)
let ramp_hold_mv = 1000 * vecmax(hold_window * abs(v(ramp)))

print ramp_error_mv ramp_drift_mv settle_ns peak_error_mv overshoot_mv
print slope_v_per_us ramp_delay_ns vref_handover_mv
print on_slew_ua on_ua off_reg_na off_hold_na off_na ramp_hold_mv
.endc

.end
