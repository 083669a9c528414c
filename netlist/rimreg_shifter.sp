* ------------------------------------------------------------------------
* rimreg_shifter.sp    vlogic to vin level shifter
* ------------------------------------------------------------------------

.subckt rimreg_shifter in out outb vin vlogic vss

* ---- input inverter on vlogic ----

xinp   in_b      in        vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the gate of xpd2
xinn   in_b      in        vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, 1 um leaks 40 pA at sf, 100 C

* ---- vlogic detector ----

* logic_off rises to vin while vlogic is down and then holds the latch in
* its inactive state through xforce. With vlogic up, the path from vin
* through xdrop and xoffp has an NMOS threshold with body effect and a PMOS
* threshold in series across only vin - vlogic, so it passes about 10 pA
* at fast_hot. With vlogic down it has all of vin and lifts logic_off past
* the trip of xsens, after which xholdp takes it to the rail.
xdrop  vin       vin       drop   vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ diode, body effect adds to the drop
xoffp  logic_off vlogic    drop   vin    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, sets the 10 pA with vlogic up
xoffn  logic_off vlogic    vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=2   ad=0.49 as=0.49 pd=3.94 ps=3.94 $ beats xholdp from vlogic of 1.2 V, long for leakage
xsensp logic_on  logic_off vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trip near 1 V
xsensn logic_on  logic_off vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=2   ad=0.49 as=0.49 pd=3.94 ps=3.94 $ strong, trip near 1 V, long for leakage
xholdp logic_off logic_on  vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, only finishes the rise

* ---- latch on vin ----

* The off current of the 5 V NMOS at 100 C is about twice as high at sf as
* at ff and grows little with width, so every NMOS that is off in a steady
* state is long and, where it must stay strong, wide.

xpd1   latch_b   in        vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the pull-up on 1.62 V of gate drive, long for leakage
xpd2   latch     in_b      vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the pull-up on 1.62 V of gate drive, long for leakage
xforce latch     logic_off vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1   ad=0.24 as=0.24 pd=2.26 ps=2.26 $ about six times xpu2 at full gate drive
xpu1   latch_b   latch     vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to the pull-down
xpu2   latch     latch_b   vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, loses to the pull-down
xkp1   latch_b   latch     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, long for leakage
xkp2   latch     latch_b   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, long for leakage

* ---- output inverters on vin ----

xop    out       latch_b   vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 fF in a few ns, narrow for a lower trip
xon    out       latch_b   vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 fF in a few ns, long for leakage
xobp   outb      latch     vin    vin    sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 fF in a few ns, narrow for a lower trip
xobn   outb      latch     vss    vss    sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 fF in a few ns, long for leakage

.ends rimreg_shifter
