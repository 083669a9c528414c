* core.sp: stages 1 and 2 with their compensation, nodes held, in regulation
* The regulator is first solved closed at {iload}. Then vout, n1 and n2 are
* held at their solved levels by sources whose 1e12 series resistors drop
* to 1 mOhm, which opens every loop while keeping each device at its
* regulation current. The held sources then read the stage currents.
.include ../netlist/rimreg_analog.sp
.include ../bench/env.sp
.include ../bench/regulation.sp

xdut  vin 0 vlogic vref ibias vout vsense vc0 vc1 en cal eq half soft t5 t4 t3 t2 t1 t0 dec rimreg_analog
iload vout 0 {iload}

* ---- taps of vout, each with its own AC source ----
vtaps vsense vout dc 0 ac 0
vtap0 vc0    vout dc 0 ac 0
vtap1 vc1    vout dc 0 ac 0

* ---- holding sources ----
vfo   fo  0 dc 1.8 ac 0
rfo   fo  vout 1e12
vfn1  f1  0 dc 1.1 ac 0
rfn1  f1  xdut.xcore.n1 1e12
vfn2  f2  0 dc 1.0 ac 0
rfn2  f2  xdut.n2 1e12

* ---- boost latches ----
* Both latches hold either state at DC with eq low. The sources keep them
* in the state that the sequence leaves (boosts ended); they carry no
* current there.
vdone  xdut.xbias.done  0 {vdd}
vended xdut.xbias.ended 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* ---- closed loop ----
* Levels go to the const plot, which every later analysis can read.
op
set solved = $curplot
setplot const
let vout_0 = {$solved}.v(vout)
let vin_0 = {$solved}.v(vin)
let logic_high = {$solved}.v(vlogic)
let tail_0 = {$solved}.v(xdut.xcore.tail)
let s2_0 = {$solved}.v(xdut.xcore.s2)
let d1_0 = {$solved}.v(xdut.xcore.d1)
let n1_0 = {$solved}.v(xdut.xcore.n1)
let a_0 = {$solved}.v(xdut.xcore.a)
let n2_0 = {$solved}.v(xdut.n2)
print vout_0 vin_0 tail_0 s2_0 d1_0 n1_0 a_0 n2_0
setplot $solved

* ---- held ----
alter vfo dc = $&vout_0
alter vfn1 dc = $&n1_0
alter vfn2 dc = $&n2_0
alter rfo r = 1e-3
alter rfn1 r = 1e-3
alter rfn2 r = 1e-3

* ---- DAC, one half at a time ----
* Each half is read as the n1 current with the bit and the sign set
* (to nsd) and with the bit set alone (to nsn), against the code with
* every half dumped.
alter vhalf dc = 0
op
let dac_dumped = i(vfn1)
print dac_dumped
foreach bit vt0 vt1 vt2 vt3 vt4 vhalf
  alter $bit dc = $&logic_high
  alter vt5 dc = $&logic_high
  op
  let dac_nsd_$bit = i(vfn1)
  print dac_nsd_$bit
  alter vt5 dc = 0
  op
  let dac_nsn_$bit = i(vfn1)
  print dac_nsn_$bit
  alter $bit dc = 0
end
alter vhalf dc = $&logic_high

* ---- large signal ----
* A few held points in place of DC sweeps, which took about a second a
* point here: the stage-1 current with the input 0.2 V off either way,
* the stage-2 current with n1 0.3 V low (sink only), and the stage-2
* current with n2 close to vin, where the MA2 cascode leaves saturation.
alter vtaps dc = -0.3
op
let stage1_high = i(vfn1)
print stage1_high
alter vtaps dc = 0.3
op
let stage1_low = i(vfn1)
print stage1_low
alter vtaps dc = 0
let n1_low = n1_0 - 0.3
alter vfn1 dc = $&n1_low
op
let stage2_sink = i(vfn2)
alter vfn1 dc = $&n1_0
print stage2_sink
foreach drop 0.15 0.3 0.45 0.6
  let n2_top = vin_0 - $drop
  alter vfn2 dc = $&n2_top
  op
  let stage2_top_n2 = v(xdut.n2)
  let stage2_top = i(vfn2)
  print stage2_top_n2 stage2_top
end
alter vfn2 dc = $&n2_0

* ---- small signal, one source at a time ----
foreach source vtaps vtap0 vtap1 vfn1 vfn2
  alter $source acmag = 1
  ac dec 10 1k 300meg
  wrdata core_ac_{$source}.txt v(vsense) v(vc0) v(vc1) v(xdut.div) v(xdut.xcore.inp) v(xdut.xcore.tail) v(xdut.xcore.s2) v(xdut.xcore.d1) v(xdut.xcore.n1) v(xdut.xcore.xs1_cn1) v(xdut.xcore.a) v(xdut.xcore.xcc_c0t) v(xdut.xcore.xcc_c1t) v(xdut.n2) v(xdut.xcore.xs2_ndamp) i(vfn1) i(vfn2) i(vfo)
  alter $source acmag = 0
end
.endc
