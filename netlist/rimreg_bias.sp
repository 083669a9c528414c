* ------------------------------------------------------------------------
* rimreg_bias.sp    bias sinks from ibias, enable gating and boost
* ------------------------------------------------------------------------
* ibias is cut off inside the IP while en is low, so the bench's supply
* mirror carries nothing in power-down. The sinks follow en through two
* extra inverters, so the bias never turns off ahead of hold.

.subckt rimreg_bias ibias en eq vin vss itail idac ipark icas

* ---- enable, delayed past hold ----
xi1p  e1    en    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi1n  e1    en    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi2p  on    e1    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n  on    e1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- reference ----
xsw   ibias on    nref vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ blocks ibias in power-down
xref  nref  nref  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 1 uA, long L for the mirror ratios
xoff  nref  e1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ line to vss while off

* ---- sinks ----
xtl   itail nref  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 1 uA, tail reference
xdc   idac  nref  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4   ad=1.16  as=1.16  pd=8.58 ps=8.58   $ 2 uA, DAC reference
xpk   ipark nref  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 1 uA, Cc1 park replica
xcs   icas  nref  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   ad=0.58  as=0.58  pd=4.58 ps=4.58   $ 1 uA, stage-2 cascode bias

* ---- line pull-ups while off ----
* The tail and cascode lines are PMOS diodes on vin. With their sinks off
* they would rise to vin only through their own subthreshold current, and
* every copy on them (15 units of the Cc0 park replica among them) would
* carry that decaying current for microseconds after en falls. The DAC
* line has none: pulled to vin, it started 1.1 V from its level and the
* boost, whose mirror gate nref itself rises from 0 V, could not bring it
* down before the MSB trial.
xut   itail on    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ line to vin while off
xuc   icas  on    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ line to vin while off

* ---- start-up boost, ended by the sequence ----
* The boost starts with en and ends at the first eq from the FSM, the
* start of its settle count, so its length follows the clock and never an
* RC estimate. A latch set by eq and cleared by en low remembers that the
* first eq has been seen. With rst_n held low the FSM gives no eq and the
* boost stays on.

* done = NOR(e1, done_b)
xl1p1 l1m   e1    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1p2 done  done_b l1m vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1n1 done  e1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1n2 done  done_b vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* done_b = NOR(eq, done)
xl2p1 l2m   eq    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2p2 done_b done l2m  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2n1 done_b eq   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2n2 done_b done vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* bst = NOR(e1, done)
xb1p1 b1m   e1    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1p2 bst   done  b1m  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1n1 bst   e1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1n2 bst   done  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- boost sinks on the DAC and tail lines ----
xbs   idac  bst   bx   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58
xbc   bx    nref  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12   l=4   ad=3.48  as=3.48  pd=24.6 ps=24.6   $ 6 uA: with the 2 uA, the DAC line in the sync cycles
xbt   itail bst   by   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58
xbd   by    nref  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12   l=4   ad=3.48  as=3.48  pd=24.6 ps=24.6   $ 6 uA on the tail line, seven times the tail while boosted
.ends rimreg_bias
