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

* ---- start-up boosts, ended by the sequence ----
* Both boosts start with en and end on edges of eq from the FSM, so their
* length follows the clock and never an RC estimate. The tail boost ends
* at the first eq, the start of the settle count. The DAC line boost ends
* where eq first falls, at the start of the sign integration, whose code
* is common mode. With rst_n held low the FSM gives no eq and both boosts
* stay on.

* The gates below are minimum drive (PMOS 0.84/0.5, NMOS 0.42/1), as each
* switches once an enable and loads only its neighbour and a switch gate.
* done = NOR(e1, done_b), set by the first eq
xl1p1 l1m   e1    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1p2 done  done_b l1m vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl1n1 done  e1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xl1n2 done  done_b vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* done_b = NOR(eq, done)
xl2p1 l2m   eq    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2p2 done_b done l2m  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl2n1 done_b eq   vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xl2n2 done_b done vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* bst = NOR(e1, done), tail boost
xb1p1 b1m   e1    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1p2 bst   done  b1m  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb1n1 bst   e1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1n2 bst   done  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* fell = NOR(done_b, eq), high once eq is low again after the first eq
xf1p1 f1m   done_b vin vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1p2 fell  eq    f1m  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xf1n1 fell  done_b vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xf1n2 fell  eq    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* ended = NOR(e1, ended_b)
xl3p1 l3m   e1    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl3p2 ended ended_b l3m vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl3n1 ended e1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xl3n2 ended ended_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* ended_b = NOR(fell, ended)
xl4p1 l4m   fell  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl4p2 ended_b ended l4m vin sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xl4n1 ended_b fell vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xl4n2 ended_b ended vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42

* lbst = NOR(e1, ended), DAC line boost, and its complement
xb2p1 b2m   e1    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2p2 lbst  ended b2m  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2n1 lbst  e1    vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2n2 lbst  ended vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3p  lbst_b lbst vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3n  lbst_b lbst vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- tail boost ----
xbt   itail bst   by   vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58
xbd   by    nref  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=12   l=4   ad=3.48  as=3.48  pd=24.6 ps=24.6   $ 6 uA on the tail line, seven times the tail while boosted

* ---- DAC line boost ----
* 75 DAC units on their own line (bline) and a 6 uA sink run at the
* density of the 25-unit reference in the core. While lbst is high the two
* lines are tied, so four times the current moves the DAC line, and it
* already sits at its own level when the tie opens. The sink is switched
* at its gate, not its drain, because a drain switch pulled nref down by
* 38 mV through the gate-drain capacitance as it opened (startup,
* slow_cold).

* sink gate
xgt   nbst  lbst  nref vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ small, little charge into nref
xgo   nbst  lbst_b vss vss  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ sink off after the boost

* sink, three copies of the DAC reference
xbc1  bline nbst  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4   ad=1.16  as=1.16  pd=8.58 ps=8.58   $ 2 uA, as xdc
xbc2  bline nbst  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4   ad=1.16  as=1.16  pd=8.58 ps=8.58   $ 2 uA, as xdc
xbc3  bline nbst  vss  vss  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4   ad=1.16  as=1.16  pd=8.58 ps=8.58   $ 2 uA, as xdc

* tie to the DAC line
xtn   bline lbst  idac vss  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ carries only the imbalance
xtp   bline lbst_b idac vin sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ on near vin, where xtn is off

* boost diode, 75 units
xbu1   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu2   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu3   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu4   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu5   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu6   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu7   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu8   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu9   bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu10  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu11  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu12  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu13  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu14  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu15  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu16  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu17  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu18  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu19  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu20  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu21  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu22  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu23  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu24  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu25  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu26  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu27  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu28  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu29  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu30  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu31  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu32  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu33  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu34  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu35  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu36  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu37  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu38  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu39  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu40  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu41  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu42  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu43  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu44  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu45  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu46  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu47  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu48  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu49  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu50  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu51  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu52  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu53  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu54  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu55  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu56  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu57  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu58  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu59  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu60  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu61  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu62  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu63  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu64  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu65  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu66  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu67  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu68  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu69  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu70  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu71  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu72  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu73  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu74  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
xbu75  bline bline vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.25 l=8 ad=0.363 as=0.363 pd=3.08 ps=3.08   $ one DAC unit
.ends rimreg_bias
