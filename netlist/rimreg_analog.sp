* ------------------------------------------------------------------------
* rimreg_analog.sp    every analog block of rimreg, logic-level controls
* ------------------------------------------------------------------------
* vsense, vc0 and vc1 are the divider and Miller-capacitor taps of vout,
* joined to it one level up. The loop bench opens them to break a loop.

.include rimreg_shifter.sp
.include rimreg_control.sp
.include rimreg_bias.sp
.include rimreg_core.sp
.include rimreg_softstart.sp
.include rimreg_pass.sp
.include rimreg_divider.sp
.include rimreg_translator.sp

.subckt rimreg_analog vin vss vlogic vref ibias vout vsense vc0 vc1
+ en cal eq half soft t5 t4 t3 t2 t1 t0 dec

* ---- level shifters ----
xlen  en   en_h   en_hb   vin vlogic vss rimreg_shifter
xlca  cal  cal_h  cal_hb  vin vlogic vss rimreg_shifter
xleq  eq   eq_h   eq_hb   vin vlogic vss rimreg_shifter
xlha  half half_h half_hb vin vlogic vss rimreg_shifter
xlso  soft soft_h soft_hb vin vlogic vss rimreg_shifter
xlt5  t5   s      s_b     vin vlogic vss rimreg_shifter
xlt4  t4   m4     m4_b    vin vlogic vss rimreg_shifter
xlt3  t3   m3     m3_b    vin vlogic vss rimreg_shifter
xlt2  t2   m2     m2_b    vin vlogic vss rimreg_shifter
xlt1  t1   m1     m1_b    vin vlogic vss rimreg_shifter
xlt0  t0   m0     m0_b    vin vlogic vss rimreg_shifter

* ---- vin-domain decode ----
xctl  en_h en_hb cal_h cal_hb eq_h eq_hb half_h half_hb soft_h soft_hb
+     hold hold_b clamp clamp_b eqn2 eqn2_b selref selref_b selfb selfb_b
+     selvref selvref_b selramp selramp_b vin vss rimreg_control

* ---- bias, soft start, core, pass device and divider ----
xbias ibias en_h eq_h vin vss itail idac ipark icas rimreg_bias
xsoft vin vss vref itail selramp selramp_b hold ramp rimreg_softstart
xcore vin vss vref ramp div vc0 vc1 n2 itail idac ipark icas
+     hold hold_b eq_h eq_hb eqn2 eqn2_b selref selref_b selfb selfb_b selvref selvref_b selramp selramp_b
+     s s_b m0 m0_b m1 m1_b m2 m2_b m3 m3_b m4 m4_b half_h half_hb rimreg_core
xpass vin vss n2 vout hold hold_b clamp rimreg_pass
xdiv  vsense div vss rimreg_divider

* ---- decision back to vlogic ----
xtr   n2 eq en cal half dec vlogic vss rimreg_translator

* ---- wire loads ----
cwn2  n2   vss  20f
.ends rimreg_analog
