* ------------------------------------------------------------------------
* rimreg_softstart.sp    slew-limited vref follower for the soft start
* ------------------------------------------------------------------------
* A five-transistor follower with a PMOS pair slews the ramp at its 3 uA
* tail and settles onto vref, where it stays while selramp is high. All
* bias comes from itail through drain-side switches, so outside the soft
* start the block draws leakage only.

.subckt rimreg_softstart vin vss vref itail selramp selramp_b hold ramp

* ---- tail ----
* Three copies of the tail diode, because a single device three units
* wide fell in another model bin and gave 1.8 uA. A source-side switch
* degenerated the copies to 2.5 uA, so the switch is on the drain side.
xt1   tsrc   itail     vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08    $ copy of the tail diode, 1 uA
xt2   tsrc   itail     vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08    $ copy of the tail diode, 1 uA
xt3   tsrc   itail     vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08    $ copy of the tail diode, 1 uA
xst   tail   selramp_b tsrc   vin    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ L for leakage in hold
xtr   tail   hold      vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak to soften the vref kick, short to keep the tail above -0.1 V as hold falls

* ---- keep-alive currents ----
* Equal currents into the mirror diode and the ramp keep the mirror near
* its operating point while the pair slews, which removes the overshoot
* as the pair hands over to the mirror. xkb is 6 % narrower to cancel the
* 1 mV systematic offset from the drain voltages of pair and mirror.
xka   kasrc  itail     vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=1.3  l=4   ad=0.377 as=0.377 pd=3.18  ps=3.18   $ 0.25 uA, small gate on the tail line
xska  mirror selramp_b kasrc  vin    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
xkb   kbsrc  itail     vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=1.22 l=4   ad=0.354 as=0.354 pd=3.02  ps=3.02   $ xka less 6 %
xskb  ramp   selramp_b kbsrc  vin    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- input pair, vref on the diode side ----
* The wells are on vin. Tied to the tail, the off device's gate charge
* slowed the start by 100 ns and kicked vref by 12 mV.
xpa   mirror vref      tail   vin    sky130_fd_pr__pfet_g5v0d10v5 w=30   l=8   ad=8.7   as=8.7   pd=60.58 ps=60.58  $ 240 um2, 0.77 mV sigma
xpb   ramp   ramp      tail   vin    sky130_fd_pr__pfet_g5v0d10v5 w=30   l=8   ad=8.7   as=8.7   pd=60.58 ps=60.58  $ 240 um2, 0.77 mV sigma

* ---- load mirror ----
* The mirror's share of the offset falls with L only, while its gate
* charge, and with it the overshoot, grows with W and L. L=13 gave 10 mV
* of overshoot at fast_hot.
xna   mirror mirror    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=10  ad=0.203 as=0.203 pd=1.98  ps=1.98   $ Vov 0.6 V, 0.75 mV sigma at the input
xnb   ramp   mirror    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.7  l=10  ad=0.203 as=0.203 pd=1.98  ps=1.98   $ Vov 0.6 V, 0.75 mV sigma at the input

* ---- start clamp ----
* inm arrives floating at vref and puts about 0.2 V on the ramp when its
* gate closes. The clamp holds the ramp at vss for the first 15 ns of the
* soft start to drain that charge. xcs opens it at once when selramp
* falls, because pulling the ramp down at hand-over kicks vref.
xdp   late_b selramp   vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xdn   late_b selramp   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20  ad=0.122 as=0.122 pd=1.42  ps=1.42   $ slow fall into xcd sets the clamp time
xcd   late_b vss       sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                            $ 35 fF
xcl   ramp   late_b    clamp  vss    sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
xcs   clamp  selramp   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---- ramp capacitor and reset ----
xrst  ramp   hold      vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ weak, as xtr
xcr   ramp   vss       sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                          $ 0.4 pF, with inm 5.4 V/us at 3 uA

* ---- wire loads ----
cwr   ramp   vss   5f
cwt   tail   vss   5f
.ends rimreg_softstart
