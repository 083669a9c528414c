* ------------------------------------------------------------------------
* rimreg_pass.sp    pass device, driver, hold switches, clamp, discharge
* ------------------------------------------------------------------------
* The degeneration caps the driver transconductance near K3 / Rdeg, which
* keeps the Cc1 loop's crossover below the current-buffer pole at 5 mA.
* It drops I_pass / G3, about 0.55 V at 5 mA and typical. At l=5 it left
* the pass stage almost no current above 5 mA at n2's ceiling at ss, 100 C
* and 3.0 V, where start-up then slewed.

.subckt rimreg_pass vin vss n2 vout hold hold_b clamp

* ---- driver with current limit ----
xdr   pg    n2     sd   vss  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=0.5 ad=11.6  as=11.6  pd=81.2  ps=81.2   $ 500 uA at 5 mA; wider loads n2 and slows the Cc1 loop at no load
xden  sd    hold_b sg   vss  sky130_fd_pr__nfet_g5v0d10v5 w=40  l=0.5 ad=11.6  as=11.6  pd=81.2  ps=81.2   $ off in hold, 80 ohm on
xdeg  sg    vss    vss  sky130_fd_pr__res_high_po w=1.41 l=3.5                                                $ 1.08k at typical, 1.26k at ss and 100 C

* ---- diode and pass device, K3 = 10 ----
xdi   pg    pg     vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=0.5 ad=11.6  as=11.6  pd=81.2  ps=81.2   $ 4 uA at no load keeps the pg pole above 20 MHz
xps   vout  pg     vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=58 as=58 pd=440 ps=440        $ 5 mA at Vsg 1.6 V, 1.2 V dropout at 3.0 V

* ---- hold and clamp ----
xhd   pg    hold_b vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ pg to vin within 10 ns
xcl   n2    clamp  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ pulls n2 to vss while clamp is high

* ---- output discharge in hold ----
* vout is emptied whenever the pass gate is held, so every soft start
* begins at 0 V with its ramp, whatever charge the load left on the
* 200 pF. A local inverter keeps the load on the hold line unchanged.
xdip  dg    hold_b vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ minimum size, the discharge gate is about 30 fF
xdin  dg    hold_b vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ L for leakage
xdis  vout  dg     vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=2.9   as=2.9   pd=20.6  ps=20.6   $ about 0.1 us into 200 pF at ss, -40 C and 3.0 V

* ---- wire loads ----
cwg   pg    vss   30f
cwd   dg    vss   5f
cwo   vout  vss   50f
.ends rimreg_pass
