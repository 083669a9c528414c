.. ------------------------------------------------------------------------
.. failures.rst    design failures met on rimreg, with cause and fix
.. ------------------------------------------------------------------------

=======================
rimreg design failures
=======================

Each failure below was met in simulation while the first cut was built.
The figures are from ``signoff sim`` runs of the named bench at the typical
corner unless another corner is named.

1. Equal-halves cascode path is weak at the crossover
=====================================================

The first hand budget took Cc0 as the dominant Miller path. With equal
halves the split node has about 49 uS to ground, so the cascode zero
(g_s / Cc0) lands within 25 % of the global crossover set by the same
capacitor, and Cc0 gives little phase lead there. An AC sweep of the
first loop (Cc1 0.5 pF into a 4 uA MA1 diode) showed the Cc1 loop at 9 to
23 degrees from 0.1 to 5 mA and the Cc0 loop unstable with the divider
opened.

Fix: MA1 at 8 uA with L of 0.5 um, so the current-buffer pole sits near
40 MHz; a 4 kOhm driver degeneration that holds the output-stage
transconductance near 4 mS at 5 mA; Cc1 of 0.72 pF and 1.15 pF at n1 in
regulation. Bench ``loop`` now gives the global loop 58.8 to 65.8 degrees
from 0.1 to 5 mA at typical, the Cc1 loop 48 degrees or more and the Cc0
loop 54 degrees or more from no load to 5 mA. The Cc0
loop is still short of 45 degrees at slow_cold, and the no-load margin at
fast_hot is low; both stay pending.

2. A series resistor at n1 made the Cc0 loop worse
===================================================

A resistor in series with the n1 capacitor was tried, in a scratch copy of
bench ``loop``, to turn n1 resistive
near the crossover. It raised the high-frequency gain of the Cc0 loop and
cut its margin from 33 to 18 degrees at 0.1 mA (20 kOhm). Fix: dropped, and
the Cc0 loop gain is lowered instead by a larger Cc1.

3. Bench load pulled vout negative and corrupted the search
============================================================

An ideal 100 uA sink on vout drove it to -2.8 V while the pass device was
held off. The divider tap then went negative, the off NMOS of the
feedback-side gate saw 1.85 V of gate drive from its own source, and it
pulled the feedback input below vref. Every decision came out positive and
the code ran to full scale (function bench, -39 mV). Fix: the benches load
vout through a sink that falls to zero below 0.3 V, as a real load does.

4. Soft-start ramp too slow to start, then starved at slow_cold
===============================================================

The ramp was first charged from vref through a PMOS mirror whose diode
also sat on vref. Its gate hung 0.25 pF on a 0.25 uA sink and needed 0.9 us
to reach its operating point, so the ramp barely moved during the 0.5 us
soft start and vout stepped from 0.2 V to 1.8 V at its end. With 1 uA into
a 1:1 mirror the ramp ran well at typical, but at slow_cold the mirror
gate had to sit 60 mV above ground, the sink starved, and the ramp reached
only 0.56 V (start-up peak 1.94 V at 5 mA). Fix: an NMOS follower from vin,
fed 2 uA from a tail copy, with its gate one replica Vgs above vref, so
the follower runs out of drive as the ramp nears vref. The ramp now reaches
1.10 V at slow_cold and the fast_hot release peak fell from 1.87 V to
1.82 V (bench ``release``).

5. DAC span twice the target
============================

With 10 kOhm of load degeneration the trim reached 47 mV each way, an LSB
of 1.5 mV (bench ``span``). The hand estimate of the attenuation had used
the load's gm alone. Fix: 5 kOhm, which gives 26 mV at typical, 29 mV at
slow_cold and 25 mV at fast_hot.

6. Cc0 parked on the tail slowed the pair after a short power-down
===================================================================

With the Cc0 plate parked on the common source in hold, 1.9 pF hung on the
tail. After a 0.5 us power-down the tail node needed about 1 us to recover,
its common-mode current did not cancel in the mirror while it moved, and
the MSB trial decided wrongly: the trim bench ended at code 110000 with
-12 mV of offset. Fix: the plate parks on a small replica of the split node
that runs at all times; the same bench now ends at 0.17 mV.

7. Boost pulse too short and out of the model's range
======================================================

The first one-shot ended after 0.1 us, before the DAC line had moved, and a
60 um pull-down that would have lengthened it has no model bin (the 5 V
NMOS stops at 20 um). Fix: a 20 um pull-down into 1.3 pF, about 0.3 us by
hand estimate, and
the boost sink was cut from 20 to 6 uA so the line is not overdriven. The
DAC line is within 0.35 % at the MSB trial at typical (bench ``startup``).

8. Stage-2 mismatch set the comparator threshold
================================================

With 12 mismatch samples the first trim made the offset worse, not better:
3.1 mV sigma before and 4.1 mV after, at typical. In the 100 ns decision
the stage-1 signal reaches n2 only through the integration on n1, while the
mismatch of MA1 against MA2 (7 um2 each) and of the stage-2 input against
the sink drives n2 directly, about 8 % of the 8 uA branch. Fix: a fifth of
the n2 sink is diode-connected to n2 in every equalise cycle and its gate
held on 50 fF for the decision, which cancels that mismatch. With this fix,
the follower ramp of item 4 and the longer read window of item 9, the
trimmed offset is -0.78 to 1.36 mV at typical (0.70 mV sigma), -1.19 to
1.16 mV at slow_cold and 0.52 to 1.73 mV at fast_hot (bench ``trim``, 12
samples each). The fast_hot bias follows the difference between the n1
level at which the comparator balances and the one at which the loop
regulates, and stays open.

9. Trim read before the output had settled at slow_cold
========================================================

At slow_cold every sample showed 8 to 14 mV after trim. The code was right
(sign set, magnitude 0) but the offset window opened 0.2 us after the soft
start ended, during the start-up overshoot. Fix: the trim bench gives each
enable 2.5 us and reads the offset in the last 0.4 us of it.

10. Driver headroom at slow_cold and 5 mA
==========================================

At slow_cold and 5 mA n2 regulated at 2.75 V with 3.0 V of supply, because
the 4 kOhm driver degeneration dropped 1 V there. During the soft-start
ramp n2 reached its rail, the loop wound up and vout peaked at 1.92 V when
the ramp handed over to vref (bench ``startup``). Fix: the driver and its
enable switch at w=40, the degeneration cut to about 1.2 kOhm (w=1.41 l=5
high-resistance poly) and the output-stage diode at w=40 for a ratio of
10; the stage-2 mirror cascoded so that n2 swings from its own headroom.
n2 now sits 0.75 V under vin at slow_cold and 5 mA (row ``n2_headroom``).

11. Shifters powered up active with vlogic down
===============================================

With vin up and vlogic at 0 V the shifter latch had no input drive, and
its state was set only by the keeper sizes; mismatch could leave en or cal
reading high with no logic running. Fix: a vlogic-absence detector in
each shifter (logic_off) that rises to vin while vlogic is down and holds
the latch inactive through a pull-down about six times the latch pull-up.
Rows ``shifter_nologic``, ``shifter_nologic_mismatch`` and ``nologic_*``.

12. The first vlogic detector stalled at slow_cold
==================================================

At slow_cold the first detector's output stalled partway up with vlogic
down, and the latch it was to force stayed undecided. Fix: a weak PMOS
(xholdp) finishes the rise once the sensing inverter has tripped, and the
NMOS that pulls logic_off down is sized to win from a vlogic of 1.2 V
(bench ``shifter`` at slow_cold).

13. Devices widened in one piece fell in other model bins
=========================================================

The stage-1 tail as one w=20.8 device gave 5.76 uA for 6 uA, and the DAC
bits drawn as one device each of scaled width gave weights of 1, 1.5, 2.5,
4.6 and 9 for 1, 2, 4, 8 and 16: each width fell in another model bin with
its own threshold and mobility. Fix: every ratio is a count of identical
units. The tail is six w=2.6 l=2 units, the load mirror four w=1 l=8 units
a side, the soft-start tail three copies of the tail diode, and the DAC is
written by netlist/rimreg_dac.py from one w=1.25 l=8 unit (bench ``span``
and ``startup``'s dac_line figures).

14. n1 capacitor parked on d1 held d1 in calibration
====================================================

With the n1 capacitor (now about 8.7 pF) parked on d1 in hold, the
diode node d1 carried that capacitance through every equalise and trial
and no longer followed the tail at the speed of a diode node. Fix: the
capacitor's free plate parks on vref, a quiet node, so d1 keeps only its
own devices.

15. The tail bias line slowed by the soft-start keep-alive gates
================================================================

The first keep-alive copies in the soft start hung their gates on the
itail line, which then settled slower after each enable and moved the
stage-1 tail. Fix: the two keep-alive copies shrunk to w=1.3 and w=1.22
with l=4.

16. A filtered fixed sink gave slow offset tails
================================================

The fixed part of the n2 sink first took its gate through a filter, whose
charge settled over microseconds after the release, so the offset read
after trim still moved. Fix: the fixed sink takes its own bias, a tail
unit from itail into an NMOS unit diode (xqs, xqd), with no filter.

17. Soft start: tail bin, source switch, well, overshoot and clamp
==================================================================

The soft-start follower met five failures in turn: a single w=7.8 tail
copy in another model bin gave 1.8 uA for 3 uA (three unit copies now);
a source-side switch degenerated the copies to 2.5 uA (the switch is on
the drain side); input wells tied to the tail slowed the start by 100 ns
and kicked vref by 12 mV (wells on vin); a mirror of L=13 gave 10 mV of
overshoot at fast_hot (L=10 and keep-alive currents into both sides); and
inm arrived floating at vref and put about 0.2 V on the ramp when its
gate closed (a start clamp for the first 15 ns). A 1 mV systematic offset
from the pair and mirror drain voltages is cancelled by the 6 % narrower
keep-alive copy. Rows ``softstart_*``.

18. Soft start ended short of vref
==================================

The first ramp stopped at 1.03 V at slow_cold and 1.15 V at typical, so
the reference input stepped by up to 170 mV at hand-over and start-up at
5 mA peaked at 1.92 V. Fix: the follower of item 17, which settles onto
vref and stays there while selramp is high (row ``ramp_end``).

19. The DAC boost was a one-shot set by an RC
=============================================

The boost of the DAC line was ended by a long-L pull-down into 1.3 pF,
about 0.3 us that moved with process, supply and temperature; where it
overlapped the MSB trial the units carried several times their current.
Fix: the boost is set by en and ended by the sequence, through a NOR
latch that the first equalise sets and en low clears (row
``dac_line_msb``).

20. ready rose with vout outside its band
=========================================

ready rose one cycle after the soft start, with vout at 1.42 V at
slow_cold and 5 mA. Fix: a WAIT state of six cycles between the soft start
and RUN, counted from the hand-over (rows ``ready_error_5ma``,
``ready_after_5ma``, ``ready_error_light`` and ``ready_after_light``).

21. One equalise cycle did not bring n2 back from a rail
========================================================

With the stage-2 redesign the trim was right at typical but at slow_cold
one sample of twelve ended 4.76 mV off and at fast_hot one ended 1.35 mV
off (bench ``trim``, 12 samples, schematic). Each had taken a trial that
drove n2 to a rail (0.10 V or 2.81 V); the 100 ns equalise that followed
left n2 up to 170 mV short of its trip point, and the auto-zeroed sink
stored that unsettled level, so the next decision was wrong by two LSB.
Fix: each decision is two equalise cycles and one integrate cycle, which
adds 0.6 us to the search. Rerun with the fix, the two samples gave 0.32
and -0.34 mV.

22. Bias lines floated up after en fell and kept the copies on
==============================================================

With the redesigned core, en falling at 5 mA left 1.4 to 1.9 uA of
supply current 1 us later (bench ``enoff``, extracted core). The tail and
cascode lines are PMOS diodes on vin whose sinks turn off; they rose to
vin only through their own subthreshold current, and every copy on them,
the 15-unit Cc0 park replica among them, carried that decaying current.
Fix: a small PMOS in the bias block pulls each of the two lines to vin
while en is low. The same pull-up on the DAC line made the MSB trial far
worse (see item 23), so that line has none.

23. A pulled-up DAC line could not be boosted in time
=====================================================

With the DAC line also pulled to vin in power-down, the line had to fall
about 1.1 V after en, and the boost mirror's gate nref itself rises from
0 V on the 1 uA of ibias. At slow_cold the unit current at the MSB trial
was 16 % low with a 6 uA boost, and 92 % low with 18 uA, since the two
larger boost copies put more gate on nref and slowed it further (bench
``startup``). Fix for now: no pull-up on the DAC line and the 6 uA boost.
The MSB trial still sees the line 2.6 % off at slow_cold on the extracted
core. Item 28 gives the boost that replaced it.

24. The release charge of the equalise switch biased every decision
===================================================================

With two equalise cycles the two samples of item 21 trimmed to 0.32 and
-0.34 mV on the schematic, but with the core on its extracted netlist the
36 samples ran from -2.29 to -0.11 mV, all negative and widest at
fast_hot (bench ``trim``, 12 samples a corner). Without mismatch at
fast_hot the trimmed offset was -1.24 mV on the extracted core and
-0.41 mV on the schematic. The waveforms of the last trial showed the
cause. The equalise switch had a half-size dummy on n1 only, so at each
release the half of its channel charge that goes to d1 stayed there. d1
fell by 4.7 mV and, while it recovered, the load mirror sank less from
n1, so n1 integrated the kick with the opposite sign. n1 - d1 started the
decision 3.2 mV high (1.3 mV on the schematic, where d1 recovers faster
and the integration gain is twice as high) and the comparator read
positive at the code below the one that balances stage 1. The auto-zero
switch left its n2 half in the same way, 8 mV on n2. Fix: a half-size
dummy on d1 and one on n2, so each switch's charge is taken back on both
sides. n1 - d1 now starts within 0.44 mV and the trimmed offset without
mismatch is -0.37 mV on the extracted core and -0.38 mV on the schematic
(both the code below zero with its half unit). With the later changes of
items 25, 26 and 28 the 36 samples run from -0.85 to 0.80 mV on the
extracted core (bench ``trim``, run of the README's table).

25. The Cc0 loop lost 13 degrees with no load on the extracted core
===================================================================

The Cc0 loop with no load had 57 degrees or more on the schematic and
42.9 at slow_cold and 44.3 at typical on the extracted core (bench
``loop``). Removing the extracted wiring capacitors net by net from the
slow_cold deck with no load (42.3 degrees with all of them) located the
loss. With every wiring capacitor removed the margin is 58.8 degrees,
with only those on n2 removed 51.6, with only those on d1 removed 47.3,
and n1, s2, the tail, idac and the Cc0 plates are each worth less than
one degree. About 100 fF of wiring at n2 pulls the pole that n2 forms
with the 600 kOhm damping chain down near the 1.9 MHz crossover. A 400
kOhm chain gave 47.8 degrees. Fix: a 300 kOhm chain (six units of 50
kOhm), which gives 51.7 degrees at worst (typical, no load) on the
extracted core.

26. Supply rejection at 100 kHz came through the tail, not the loop
===================================================================

``psrr_100k`` was 22.6 dB at fast_hot and 26.3 dB at typical on the
schematic and on the extracted core alike (bench ``psrr``). With only the
divider tap opened, the path from vin to vout gave -12.4 dB at typical and
-8.3 dB at fast_hot, and the loop gain at 100 kHz added 13.9 and 15.0 dB,
so fast_hot was set by that open-loop path and not by the crossover. The
path is the stage-1 tail: at L of 2 um the tail copies carried 1.29 uA
for the diode's 1 uA at fast_hot, so the tail current followed vin. Fed
from a clean supply, the same copies gave 34 dB. Three attempts failed
first. A longer pass device (L of 1 um, W of 800 um) left the figure at
23.1 dB, since its drain conductance fell fourfold but the loop's gate
correction fell with it. The tail and gq copies alone at L of 4 um, with
the diode kept at 2 um, gave 29.7 dB but carried 0.85 uA at fast_hot and
0.78 uA at slow_cold for 1 uA. The whole tail line at w=5.2 l=4 gave
31.1 dB but its fourfold gate capacitance moved ``ramp_end`` to 9.07 mV,
``function`` at slow_cold from +13.6 to -15.6 mV and ``dac_line_msb`` to
3.53 %. Fix: every unit on the tail line (the tail, its diode, the gq
source, the 15 copies of the Cc0 park replica and the soft-start copies)
at w=3.25 l=2.5, which gives 30.9 dB at worst (fast_hot) on the extracted
core. ``psrr_dc`` fell from 71.9 to 61.6 dB at fast_hot with it, and the
tail now carries about 6 uA at fast_hot in place of 7.7 uA, which leaves
``trim_span`` at 20.19 mV there (bench ``span``).

27. n2 stored far from its regulation level (finite gain)
=========================================================

The row ``finite_gain`` bounds the difference between the regulated and
the comparator's offset by abs(n1 - d1) / 80. At fast_hot one sample of
twelve left n1 11.7 mV from d1 in regulation (bench ``trim``, extracted
core). Its waveforms show the mechanism. The auto-zero stored n2 at
0.571 V, while regulation at 1 mA holds n2 at 0.844 V. gz follows n2
through about 6 fF of overlap and wiring (5.5 fF of it between the n2 and
gz wires of the layout) against about 130 fF on gz, so it rose by 12.4 mV,
and the three auto-zeroed sink units took that much more current. In the
same sample the fixed sink units, at 1.5 V of gate, sit close to triode at
0.4 to 0.8 V of n2, so the sink current also moves with n2 itself.

A 0.45 pF auto-zero plate in place of the 50 fF one cut the coupling to
1.3 %, but it made the trim worse. In a sample whose three auto-zeroed
units were nearly off (gz at 0.41 V) the plate no longer settled within
the two equalise cycles, n1 came out 42 mV from d1, and after the MSB
trial the next decision at fast_hot and slow_cold read the wrong side by
about one LSB (the comparator threshold of those samples was -0.97 and
-0.96 mV, bench ``trim``, 3 samples a corner). The plate went back to
50 fF.

The second attempt shielded gz from n2 in the layout. The m2 tracks of n2
and gz ran side by side under the switch row, with 5.84 fF between them. A
vss track now runs between them wherever they would be adjacent, which
cuts the coupling to 1.44 fF with no change to the netlist. At fast_hot
``finite_gain`` fell to 0.072 mV at worst over 12 samples, from 0.169 mV
with 8 samples over 0.1 mV (bench ``trim``, extracted core, fast_hot only,
run in a working clone on the change that is commit 3068a76 here), and at
slow_cold it stayed under 0.008 mV in 4 samples. ``threshold_gap`` was
still 0.1025 mV at fast_hot (sample 12) and -0.115 mV at slow_cold (sample
3 of 4).

The third attempt, on top of the shield, put the fixed sink units at half
density and widened the auto-zeroed units to w=4 l=8, so that n2 would be
stored nearer its regulation level. At fast_hot ``finite_gain`` was 0.043
to 0.051 mV and ``threshold_gap`` 0.029 to 0.080 mV (4 samples), no better
than the shield alone, and at slow_cold n1 - d1 rose to +3.2 mV in both
samples run, against under +0.6 mV with the shield alone. A probe of
fast_hot sample 1 stored n2 at 1.024 V against 0.844 V in regulation, with
gz still following by -2.9 mV. The wider units carry about twice the
current at a higher gain, so a smaller move of gz costs as much current as
before. It was reverted. A DC model of stage 2 (a scratch deck, not kept)
stores n2 at 1.08 V, 1.16 V and 1.22 V at fast_hot, typical and slow_cold,
against 0.86 V, 1.03 V and 1.19 V in a DC operating point of the regulator
at 1 mA, so the stored level is far from the regulation level only at
fast_hot. A cascode on the sink cut the remaining slope of the sink
current with n2 only from 7 to 4.4 mV/V in that model, because the
cascoded PMOS mirror at L=0.5 gives much of what is left.

What remains of ``threshold_gap`` is not the finite-gain term alone. Its
straight-line fit over the decisions (``bench/comparator.py``) leaves 1.8
to 6 mV of n2 step unexplained, 0.04 to 0.12 mV at the input, and a fit
over fewer, smaller steps scatters more rather than less. At slow_cold
about -0.07 mV stays when the threshold is read from the two decisions
around the final code (a scratch reading of the same runs), which points
at a comparator-only term such as the release of the equalise or n2
auto-zero switches; it has not been traced. The shield is kept,
``finite_gain`` is met, and ``threshold_gap`` stays pending, with the
three attempts recorded in its row.

28. A drain-switched boost sink stepped the DAC line as it let go
=================================================================

The DAC line now gets a boost diode of 75 DAC units on its own node,
tied to the line by a transmission gate until equalise first falls, which
is the start of the sign decision. The code of that decision is common
mode, so the line level does not matter there. The first cut kept the
old 6 uA sink, one w=12 l=4 device with a switch in its drain, and the
unit current at the MSB trial was 1.09 % off at slow_cold (bench
``startup``, extracted core). The w=12 device carried 7.6 % more than three
w=4 reference sinks (ss, -40 C, a step between model bins), so the tied
lines ran 3.4 % strong, and as the drain switch opened its gate-drain
capacitance pulled nref down by 38 mV, so the line rose 12 mV 250 ns
before the MSB trial. Fix: the sink is three copies of the w=4 l=4
reference, switched at the gate. Row ``dac_line_msb`` is now 0.42 % at
worst (typical) over the three corners, at most 0.78 % at each process
corner at -40, 27 and 100 C, and 0.10 to 0.35 % over 6 mismatch samples
at slow_cold (bench ``startup``, ``--at temp=-40,27,100`` and
``--samples 6``). The sequence has no edge in the bias block where the
settle count ends (equalise is high from the start of the count to the
sign decision), so the boost ends 200 ns after the count, at the first
edge it sees.

29. Start-up at 5 mA slews at ss, 100 C and 3.0 V
=================================================

At the crossing ss_hot_3v0 (ss, 3.0 V, 100 C) start-up at 5 mA settled in
4.56 us against 4 us, with ``ramp_end`` at 16.0 mV, ``ready_after_5ma`` at
49.0 mV and a peak of 1.848 V (bench ``startup`` through the crossings
configuration, extracted core, no mismatch, commit b45a9d4). The ramp
reaches vref 0.4 us after the hand-over, but vout followed at about 1
V/us, n2 sat at its ceiling near 2.28 V, and the compensation wound up, so
vout passed its final value and decayed with a time constant near 0.5 us.
The three locked corners do not show it because slow_cold is cold, where
the pass device is stronger.

More pass current alone did not close it. With the degeneration at l=3.5
(1.08 kOhm at typical) n2 regulated 0.28 V lower and stayed 0.3 V under
its ceiling, yet the case moved only to 4.49 us, 13.1 mV and 45.4 mV, and
a driver of twice the width with the degeneration at l=2 gave 4.38 us,
10.9 mV and 40.7 mV. The waveforms showed the cause. The plate of the n2
damping network (item 25) is cut off in hold and sat near 0 V when hold
fell, so after release it charged toward n2's 5 mA level of 2.26 V through
300 kOhm and took up to 4 uA of the 6 uA of stage 2 while vout caught up.
With the plate held at 2.2 V in a copied deck the case gave 3.70 us, 8.8
mV and 32.3 mV, but a fixed level is right at one load only, and parked on
vref it gave 4.40 us.

A plate buffer was then tried in stage 2: a unity follower of n2, biased
from the tail line only while the ramp is selected, drives the plate, and
the damping network stays open until the hand-over, so the plate starts
from n2's own level. With the buffer alone the case gave 3.76 us,
``ramp_end`` 8.7 mV and a peak of 1.817 V, but vout then approached at 0.7
to 1.2 V/us and was 38 mV short at ready, because the wind-up that had
lifted it early was gone. With the degeneration also at l=3.5 the case was
met with thin margins: 3.74 us, ``ramp_end`` 8.5 mV, ``ready_error_5ma``
-33.2 mV, ``ready_after_5ma`` 33.2 mV and a peak of 1.817 V (working
clone, same command), and the locked corners held their start-up and loop
rows (``miller_cc1_margin`` 66.2 degrees at fast_hot and 5 mA, from 74).

In the CI rehearsal of that change on a clean clone (commit be59b65),
``trim_span`` read 14.7 mV at slow_cold against 20 mV, because the span
bench found its balance with the negative code at vdiv of 1.2134 V. That
bench sweeps vdiv in DC. A rerun of the same deck from 1.19 to 1.24 V
balanced at 1.225 V, but where the comparator flips, the bias block's
boost latch (``ended``, bistable at DC with en and eq high) sat at its
metastable point near 1.45 V for four points, which moved the DAC line. So
the figure depends on the solver's path, which the buffer's added nodes
changed; the cause of the early crossing itself was not traced further.
The same bench gave 24.4 mV at slow_cold without the buffer (commit
3068a76), itself read through the same latch (item 32). The buffer and
the degeneration change were reverted until the span bench was mended,
and are back in the circuit since (commit f53623e). There ``make
crossings`` gives at ss_hot_3v0 3.74 us, ``ramp_end`` 8.54 mV, the ready
rows at -33.2 and 33.2 mV and a peak of 1.817 V, and meets every start-up
row at the sixteen crossing corners (rimreg crossing corners, sections 3
and 9). The margins at ss_hot_3v0 stay thin, 2.8 mV on the ready rows.
Since the settle count grew by a cycle (item 34) the case settles in
3.84 us, with its other rows as before (the same bench at ss_hot_3v0 only,
on the circuit of commit 2912f36).

30. The translator leans at the crossings
=========================================

``translator_step_up`` and ``translator_step_down`` (at most 1 mV) are
missed at nine of the twelve crossings, worst 20 mV up at sf_cold_3v3 and
10 mV down at fs_cold_3v3 (bench ``translator`` through the crossings
configuration). When the auto-zero switch ``xzero1`` opens, in1 jumps by
-1.04 mV at sf_cold_3v3 and +0.89 mV at fs_cold_3v3, because the slow
fall of eq_sw that balances its charge against the dummies was set at the
three locked corners only, and the split of the channel charge between
in1 and out1 moves with the NMOS and PMOS skew. A fast eq_sw edge alone
left 4 mV up at sf_cold_3v3 and 5 mV down at fs_cold_3v3. A
pseudo-differential translator was then built in block runs: a
reference copy of stage 1 with its own switch and dummies on the same
eq_sw and eq_dummy lines, stage 2 comparing the two through an NMOS
mirror, and an auto-zeroed NMOS stage 3. It met both rows at every
crossing and at the three locked corners (at most 1 mV, six points at the
limit) and drew 12 to 48 uA while enabled, twice the single-ended figure.
Three single-ended stages a half, and a PMOS stage after the mirror,
failed on common-mode gain and on the mirror's balance level. The
pseudo-differential design is now in the circuit. Rerun at the twelve
crossings on commit b45a9d4, both rows are met with 1 mV at worst (up at
sf_cold_3v3, down at ff_hot_3v0), and the disabled supply is 1.97 nA at
most (``signoff sim crossings/rimreg_crossings.toml translator``,
schematic, no mismatch).

31. Shifter leakage is highest at sf, not ff
============================================

``shifter_leakage`` is 0.386 nA and ``shifter_leakage_nologic`` 0.328 nA
at sf_hot_3v3 against 0.3 nA (bench ``shifter`` through the crossings
configuration). The off current of the 5 V NMOS at 100 C is about twice
as high at sf as at ff (116 against 59 pA in the latch pull-down
``xpd1``), and it hardly falls with width (91 pA at w=0.42 against 120 pA
at w=2, both at L=0.8) but falls with length (22 pA at w=2, L=2). In
block runs, the off NMOS devices at L of 1 to 2 um with a wider input
inverter and narrower output PMOS gave at most 0.222 nA at sf_hot_3v3 and
4.13 ns of delay at ss_hot_3v0 (limit 5 ns). Wider pull-downs at L=1.5
gave 0.215 nA but 5.12 ns. The L of 1 to 2 um is now in the circuit, and
at the twelve crossings on commit b45a9d4 the shifter leaks 0.222 nA at
most (0.164 nA with vlogic down), both at sf_hot_3v3, with 4.13 ns of
delay at ss_hot_3v0 (``signoff sim crossings/rimreg_crossings.toml
shifter``, schematic, no mismatch).

32. The span bench read through a latch left metastable at DC
=============================================================

The span benches (``span`` and ``core_span``) swept vdiv in DC and found
where n1 crossed d1. In calibration en and eq are both high, and there the
bias block's second boost latch (``ended``) holds either state, since only
the edge sequence of eq sets it. A nodeset gave its state at the first
point, but where the comparator flipped the solver carried it to its
metastable level near 1.45 V, half turning on the DAC line boost, and the
balance moved. A fresh operating point at each point of a bisection, from
the same nodeset, fell on the same level. The figures so read were low and
lopsided: 24.4 mV at slow_cold (24.44 one way, 25.68 the other) and 20.19
mV at fast_hot, in the clean-clone run of d0ace3e, and 14.7 mV at
slow_cold with the plate buffer of item 29, in the CI rehearsal of
be59b65. Fix: a bench source holds
``ended`` high, the state that the sequence leaves after the first fall of
eq, and the balance is found by bisection on fresh operating points. On
the circuit of d0ace3e the span is then 27.9 mV at slow_cold (27.93 and
27.88 each way), 26.35 mV at fast_hot and 26.21 mV at typical, in both
benches (``signoff sim signoff/rimreg.toml span --samples 0`` and
``signoff sim signoff/rimreg_core.toml core_span --samples 0``, extracted
core), and each run takes 28 s in place of 87 s.

33. Faster trim tolerances made the FSM's simulator step back in time
=====================================================================

The 36 trim runs were about 160 of the 296 CPU minutes of the clean-clone
CI run of d0ace3e. On a
copied deck of a typical sample (commit d0ace3e), 4 min 7 s at reltol 1e-4
and a 2 ns maximum step, ngspice spent 168 of 236 s loading the devices,
over 10732 accepted and 2077 rejected time points. Settings that left the
time points unchanged: trtol 20 and 50 and itl4 30 gave the same counts,
so the step is not held by the truncation error or by failed Newton
iterations but by the events of the FSM and its bridges. The Gear method
took 5 min 37 s. Device bypass took as long and moved the offset by
0.013 mV. Stopping the clock after the second search saved 2 %. Looser
tolerances did save time: reltol 1e-3 took 2 min 52 s, and with a 10 ns
maximum step 2 min 24 s. Against reltol 1e-4 and 2 ns the trimmed offset
moved by 0.0002 mV at most, in this and in a slow_cold and a fast_hot
sample of the same run, and the fitted comparator threshold by up to
0.022 mV; against reltol 1e-5 (typical only) the offset moved by 0.0001
mV. But in a trim run at
reltol 1e-3 and 10 ns through ``signoff sim`` (slow_cold, three samples),
one sample ended with ``XSPICE time is behind vtime`` and ``time
reversal ... in Icarus Shim VPI``: a rejected step went back to 2.4517 us
after the Icarus engine of the FSM had run to 2.452 us, which it cannot
undo. The trim keeps reltol 1e-4 and 2 ns: none of the 72 trim run logs at
those settings kept on this machine shows the error. CI stays over its
aim of about 30 min on 8 cores.

34. A cold enable at slow_cold took the wrong sign
==================================================

In the clean-clone CI run of 6c9ec8f the comparator fit of slow_cold
sample 5 failed (threshold_gap -42.3 mV, an LSB of 70.9 mV): in the first
search, whose enable is the first after reset, the sign decision's n2 step
was +0.056 V, 0.25 V above the line through that search's later decisions,
so the search ran on the negative side. The trim bench reads the second
enable, which follows the first after 100 ns and found the right sign, so
``offset_trimmed`` did not show it. Copied decks of the 12 slow_cold
samples of that run, with one enable, no probe and the offset read from
5.6 to 5.9 us, 2.75 us after the release (a cold enable, as after each
power-down between bursts), gave
-0.36 to 0.39 mV for eleven samples and -2.17 mV for sample 5, against
1.2 mV. The waveforms of that deck showed the cause: the bias lines start
from vin, and in sample 5 the tail line was still 0.5 V above its level
at the first eq (2.19 against 1.68 V at 0.7 us), so stage 2 was slow to
reach its auto-zero level, and n2 was still 50 mV short and rising at
3 V/us when the sign integration began (sample 4, for comparison, had n2
settled 50 ns earlier). The auto-zeroed sink stored that unsettled level
and the sign decision integrated it. Fix: the FSM's settle count is five
cycles, not four, so the sign integration starts 100 ns later. With it
the same cold decks give -0.36 to 0.42 mV over the 12 samples (sample 5
-0.36 mV, its sign decision's step -0.063 V, on the line), at the cost
of 100 ns of start-up. The trim bench now reads the regulated offset
after the first enable, the cold one, and probes the second, so
``offset_trimmed`` covers the case. The decks whose timings follow the
sequence moved with the longer count: the MSB-trial window of the
start-up bench, the function bench's load steps and the clock-stop
bench's stop, each by 0.1 us.

35. The model's offset entered where its fit had no hold
=========================================================

The first model put the input offset on the vref-side gate. Its stage 1
is fitted from held-node runs in which the vref side is never driven (vref
is an AC ground there), so the transconductance of that side (gm_u) came
out of the fit only through the tail node, at 6.3 uS against 21.3 uS on
the fb side. The model's comparator then turned 3 nA per mV of offset in
place of about 21, and no trial code crossed zero within the record's
offset range (bench ``model``, typical, first run). Fix: the offset is
added to the fb-side input, the input that the held-node runs drive, which
gives the same differential and a comparator current of 21 nA per mV.

36. A plain EKV fit missed the pass stage's transconductance
============================================================

The driver, diode and pass device were first fitted with the EKV current
alone. The driver's current was off by up to 65 % at the top of its range
and 30 % at 100 uA, and the composite transconductance from n2 to the
output came out 13 % low at 1 mA and 4 % high at 5 mA (fits of the
static curves of ``model/pass.sp`` from a ``signoff sim`` run of bench
``model`` at typical). A
mobility term, current over 1 + theta q, brings each device within 5 % to
30 % in log current over the fitted range and the composite within 7 % at
0.1 mA and 3 % at 1 and 5 mA. In the same change the output conductance
was found read against a reversed voltage axis, which left it near zero;
it is 0.17 per volt at typical once read in order.

37. A light-load enable after a short power-down rose out of its band
=====================================================================

The soft start ramps the reference input from 0 V, which matches the
output only when the load has emptied it during the power-down and the
search. With no load or 20 uA it had not: after 0.2 to 0.5 us with en
low vout still held 1.62 to 1.77 V at the second enable. Through most of
the ramp the divided vout sat above the ramp, the amplifier held the
pass device off, and the loop recovered only after the ramp had passed
it, while the FSM's count ran on. At slow_cold with no load the enable
took 5.34 to 5.63 us to stay within 2 % of final, ready rose with vout
551 to 579 mV low, and vout peaked at 1.92 to 1.94 V. At 20 uA ready
rose 286 to 490 mV low, and at typical with no load and 0.2 us off it
rose 39.9 mV high with a peak of 1.853 V (bench ``reenable`` of commit
a79769e, ``signoff sim`` at the three corners). The gap bench carries
0.1 mA, which empties the output before the soft start, so no row saw
the case.

Fix: an NMOS in the pass block discharges vout while hold is high, that
is while en is low or the search runs, with a time constant of about 0.1
us at slow_cold (vout from 1.82 V to 0.64 V in the first 0.1 us after en
falls, bench ``reenable`` in the CI run of 3294fe9). Every soft start
then begins at 0 V, as after a long power-down, and the count that sets
ready was already chosen for that start at the slowest corner. Starting
the ramp from the divided vout instead was not taken, because the timing
of each enable would then depend on the charge left on the output. With
the discharge, a run of the same bench at the three corners (working
tree of a79769e with the fix) gave at most 3.54 us to settle and vout at
most 21.0 mV above final at the ready edge. Outside CI, on the circuit
of 3294fe9, one run each at ss_hot_3v0, ff_cold_3v6, ss_cold_3v0_rclow
and ff_hot_3v6_rchigh (no load, 0.2 us off) gave at most 3.72 us and
30.2 mV after the ready edge (ss_hot_3v0, the slow start of failure 29),
and a cal_skip re-enable at the three corners (a temporary copy of the
deck with cal_skip high at the second enable, no load, 0.2 us off)
settled within 1.73 us with ready at 2.05 us. In the clean-clone CI run
of 3294fe9 every ``reenable`` row is met at the three corners, at most
3.54 us to settle, 21.4 mV at the ready edge and a peak of 1.822 V
(slow_cold, no load). The same run moved the mismatch rows of the search
(``offset_trimmed`` -0.46 to 0.56 mV, against -0.46 to 0.67 mV in the
run of f608738, and ``threshold_gap`` -0.17 mV at worst with 11 samples
outside in place of 10), which means that some searches found other
codes; which decisions changed was not traced.
