* ------------------------------------------------------------------------
* rimreg_miller.sp    Miller capacitors Cc0 and Cc1 with parking
* ------------------------------------------------------------------------
* The bottom plates stay on vout (vc0 and vc1 sense it) at all times. In
* hold only the top plates move, onto a low-impedance node near their own
* operating level, so no plate jumps at release whatever vout holds after
* a short gap between bursts.

.subckt rimreg_miller vin vss vref vc0 vc1 s2 itail a hold hold_b ipark

* ---- Cc0, cascode compensation into the vref-side split node ----
xc0a  c0t   vc0   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5                                                     $ 5 x 1.74 pF: crossover near 0.5 MHz, below gm_pass / C_L at no load
xc0b  c0t   vc0   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc0c  c0t   vc0   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc0d  c0t   vc0   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xc0e  c0t   vc0   sky130_fd_pr__cap_mim_m3_1 w=29.5 l=29.5
xs0   s2    hold  c0t  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ 2 k against the 20 k split node
xp0   park0 hold_b c0t vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- Cc1, current-buffer compensation into the MA1 diode ----
xc1   c1t   vc1   sky130_fd_pr__cap_mim_m3_1 w=19   l=19                                                       $ 0.72 pF: Cc1 loop above 54 deg, current-buffer pole near 20 MHz
xs1   a     hold  c1t  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58
xp1   park  hold_b c1t vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- split-node replica for the Cc0 park node, in hold only ----
* Five copies of the lower half at its 3 uA each sit at the level of s2.
* 15 uA charges the 8.7 pF plate to that level within the search, even
* from 0 V after a long power-down. Parking on the tail itself hung the
* plate on the common source and slowed the pair after each enable.
xr0s1  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08    $ 15 tail units
xr0s2  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s3  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s4  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s5  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s6  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s7  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s8  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s9  psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s10 psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s11 psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s12 psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s13 psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s14 psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0s15 psrc  itail vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=3.25 l=2.5 ad=0.943 as=0.943 pd=7.08  ps=7.08
xr0e  park0 hold_b psrc vin  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ drain side, on in hold
xr01   vss   vref  park0 park0 sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6   $ lower half, well on its source as in the pair
xr02   vss   vref  park0 park0 sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6
xr03   vss   vref  park0 park0 sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6
xr04   vss   vref  park0 park0 sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6
xr05   vss   vref  park0 park0 sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   ad=2.9   as=2.9   pd=20.6  ps=20.6

* ---- MA1 replica for the Cc1 park node, on in hold only ----
xrp   park  park  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.75 l=0.5 ad=0.508 as=0.508 pd=4.08  ps=4.08   $ MA1 / 8 at 1 uA
xrs   park  hold  ipark vss sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58

.ends rimreg_miller
