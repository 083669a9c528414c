* core_span: trim range of the core alone, each way
* ------------------------------------------------------------------------
* core_span.sp    trim span of the drawn core, schematic bias, ideal decode
* ------------------------------------------------------------------------
* The core is held as in calibration, with the feedback-side input on a
* swept source, so the stage-1 balance (n1 = d1) gives the input-referred
* offset at each code. The bias block, which is not drawn, comes from its
* schematic, since the span is the ratio of its DAC and tail currents and
* that ratio moves with the corner (at fast_hot the block gives 1.28 uA
* of tail unit and 2.69 uA of DAC reference for 1 uA in; ideal 1 uA and
* 2 uA sinks would leave the span 0.1 mV under its row there). Ideal
* levels stand in for the decode.
.include ../netlist/rimreg_bias.sp
.param span_code_sign=0 span_code_mag=0 span_code_half=0

vsup  vin   0     {vdd}
vrs   vref  0     1.2
vdiv  div   0     1.2

* ---- bias: 1 uA reference through a PMOS mirror, as in env.sp ----
iref  bmir  0     1u
xbm1  bmir  bmir  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm2  ibias bmir  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias ibias hi hi vin 0 itail idac ipark icas rimreg_bias
* With en and eq both high, eq sets the first boost latch (done), but the
* second (ended) holds either state at DC. A nodeset did not keep it: at
* the comparator's flip the solver found its metastable level (1.45 V at
* slow_cold), the DAC line boost half on, and the span read 24.4 mV where
* it is 27.9. The source holds ended high, the state that the sequence
* leaves after the first fall of eq (boosts ended); it carries no current
* there, as the latch drives the same level.
vhold xbias.ended 0 {vdd}

* ---- control levels: calibration, feedback input on the swept source ----
vhi   hi    0     {vdd}
vsg   sg    0     {vdd*span_code_sign}
vsgb  sgb   0     {vdd*(1-span_code_sign)}
vmg   mg    0     {vdd*span_code_mag}
vmgb  mgb   0     {vdd*(1-span_code_mag)}
vhf   hf    0     {vdd*span_code_half}
vhfb  hfb   0     {vdd*(1-span_code_half)}

xcore vin 0 vref 0 div 0 0 n2 itail idac ipark icas
+     hi 0 0 hi 0 hi 0 hi hi 0 hi 0 0 hi
+     sg sgb mg mgb mg mgb mg mgb mg mgb mg mgb hf hfb rimreg_core

* ---- offset at zero, full positive and full negative code ----
.control
* The balance is found by bisection on the sign of n1 - d1, each point a
* fresh operating point, then interpolated in the last interval.
let offs = vector(3)
let k = 0
let vlo = 0
let vhi = 0
let vmid = 0
let flo = 0
let fhi = 0
let fmid = 0
let it = 0
let vbal = 0
foreach setting 0 1 2
  if $setting = 0
    alterparam span_code_sign=0
    alterparam span_code_mag=0
    alterparam span_code_half=0
  end
  if $setting = 1
    alterparam span_code_sign=1
    alterparam span_code_mag=1
    alterparam span_code_half=1
  end
  if $setting = 2
    alterparam span_code_sign=0
    alterparam span_code_mag=1
    alterparam span_code_half=1
  end
  reset
  let vlo = 1.1
  let vhi = 1.3
  alter vdiv dc = $&vlo
  op
  let flo = v(xcore.n1) - v(xcore.d1)
  alter vdiv dc = $&vhi
  op
  let fhi = v(xcore.n1) - v(xcore.d1)
  if flo*fhi > 0
    echo span: no balance between 1.1 and 1.3 V at setting $setting
    quit 1
  end
  let it = 0
  while it < 18
    let vmid = (vlo + vhi)/2
    alter vdiv dc = $&vmid
    op
    let fmid = v(xcore.n1) - v(xcore.d1)
    if fmid*flo > 0
      let vlo = vmid
      let flo = fmid
    else
      let vhi = vmid
      let fhi = fmid
    end
    let it = it + 1
  end
  let vbal = vlo - flo*(vhi - vlo)/(fhi - flo)
  let offs[k] = 1000*(vbal - 1.2)
  let k = k + 1
end
let span_pos_mv = abs(offs[0] - offs[1])
let span_neg_mv = abs(offs[2] - offs[0])
let span_mv = span_pos_mv
if span_neg_mv < span_mv
  let span_mv = span_neg_mv
end
let comparator_offset_mv = offs[0]
print span_mv span_pos_mv span_neg_mv comparator_offset_mv
.endc
