* ------------------------------------------------------------------------
* rimreg_core.sp    error amplifier, compensation and trim DAC
* ------------------------------------------------------------------------

.include rimreg_inputs.sp
.include rimreg_stage1.sp
.include rimreg_stage2.sp
.include rimreg_miller.sp
.include rimreg_dac.sp

.subckt rimreg_core vin vss vref ramp div vc0 vc1 n2 itail idac ipark icas
+ hold hold_b eq eq_b eqn2 eqn2_b selref selref_b selfb selfb_b selvref selvref_b selramp selramp_b
+ s s_b m0 m0_b m1 m1_b m2 m2_b m3 m3_b m4 m4_b h h_b

xin  vin vss vref div ramp inp inm selref selref_b selfb selfb_b selvref selvref_b selramp selramp_b rimreg_inputs
xs1  vin vss vref inp inm itail n1 d1 s2 tail nsn nsd eq eq_b hold hold_b rimreg_stage1
xs2  vin vss n1 d1 a n2 eqn2 eqn2_b hold hold_b itail icas selramp selramp_b rimreg_stage2
xcc  vin vss vref vc0 vc1 s2 itail a hold hold_b ipark rimreg_miller
xdac vin vss idac nsn nsd s s_b m0 m0_b m1 m1_b m2 m2_b m3 m3_b m4 m4_b h h_b rimreg_dac
.ends rimreg_core
