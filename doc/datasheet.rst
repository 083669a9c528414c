.. ------------------------------------------------------------------------
.. datasheet.rst    rimreg output-capacitorless LDO datasheet
.. ------------------------------------------------------------------------

===============================================================
rimreg: 1.8 V output-capacitorless LDO with self-trimmed offset
===============================================================

1. Description
==============

rimreg is a low-dropout regulator that supplies a 1.8 V analog rail of up
to 5 mA from a 3.0 to 3.6 V input on SKY130. It needs no external
capacitor: the load is 200 pF of MIM capacitance on chip. It is made for a
burst-mode optical-link transceiver, which powers the rail down between
bursts, so every enable starts with a calibration of the error
amplifier's offset and the output is within 2 % of its final value less
than 4 us after the enable edge. It works from -40 to 100 C.

The error amplifier has three gain stages on 5 V devices. A split-length
PMOS pair drives an NMOS mirror at n1, a cascoded current-mirror stage
drives n2, and a degenerated NMOS driver with a PMOS diode sets the gate
of the PMOS pass device. Nested Miller compensation closes the loop
without an output capacitor, through two local left-half-plane zeros: Cc0
returns vout into the split node of the reference-side input device
(cascode compensation), and Cc1 returns it into the diode of the stage-2
mirror (current-buffer compensation).

In calibration both inputs are tied to vref, the pass gate is held at
vin and the Miller capacitors are parked, so stages 1 and 2 form an
open-loop comparator. A successive-approximation state machine reads the
comparator through an auto-zeroed translator and sets a 6-bit
sign-magnitude current-steering DAC in the stage-1 load. The loop is then
released through a soft start of the reference input.

The block diagram is shown below.

::

   vref ──┬────────────────── soft-start ramp ──┐
          │ TG (cal)                            │ TG (soft)
   vout ─ divider ─ div ─ TG ─ inp ─►┌─────────┐ n1 ┌─────────┐ n2 ┌────────┐ pg ┌──────┐
     ▲                               │ stage 1 ├───►│ stage 2 ├───►│ driver ├───►│ pass ├─► vout
     │                               └──▲───▲──┘    └───▲─────┘    └────────┘    └──────┘ 200 pF
     │                      split node ─┘   └─ trim DAC │ MA1 diode     hold ─┘
     ├──── Cc0 (parked in hold) ──────────────┘         │
     └──── Cc1 (parked in hold) ────────────────────────┘
     n2 ─► translator ─► FSM (clk, rst_n, en, cal_skip) ─► level shifters ─► control decode

2. Pins
=======

The pins of the top cell rimreg are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 10 14 62

   * - Pin
     - Direction
     - Level
     - Function
   * - vin, vss
     - supply
     - 3.0 to 3.6 V
     - input supply and ground
   * - vlogic
     - supply
     - 1.62 to 1.98 V
     - logic supply of the FSM, the translator output and the shifter inputs
   * - vout
     - output
     - 1.8 V
     - regulated rail, 200 pF on chip, 0 to 5 mA, discharged to vss while
       en is low and during calibration
   * - vref
     - input
     - 1.2 V
     - reference, through the source's own resistance (5 kOhm on the
       testbench)
   * - ibias
     - input
     - 1 uA
     - bias current sunk into the IP, blocked inside while en is low
   * - en
     - input
     - vlogic
     - enable, high for a burst
   * - cal_skip
     - input
     - vlogic
     - at the enable edge, reuse the stored code instead of calibrating
   * - clk
     - input
     - vlogic
     - 10 MHz clock, running from the enable edge until ready
   * - rst_n
     - input
     - vlogic
     - asynchronous reset, low clears the stored code
   * - ready
     - output
     - vlogic
     - loop released and output within its band
   * - code[5:0]
     - output
     - vlogic
     - stored trim code, sign in code[5], magnitude in code[4:0]

3. Operating conditions
=======================

Every figure of this datasheet was simulated within the conditions below,
except that the testbench's bias mirror supplies more than 1 uA at
fast_hot (section 4). en must stay low until vin and vlogic are within
their ranges below (section 6). The three sign-off corners combine them
as typical (tt, 3.3 V, 27 C, 1.8 V logic), slow_cold (ss, 3.0 V, -40 C,
1.62 V logic, high resistors and capacitors) and fast_hot (ff, 3.6 V,
100 C, 1.98 V logic, low resistors and capacitors).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Input supply vin
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Logic supply vlogic
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 100
     - C
   * - Reference vref
     -
     - 1.2
     -
     - V
   * - Bias current ibias
     -
     - 1
     -
     - uA
   * - Clock
     -
     - 10
     -
     - MHz
   * - Load current
     - 0
     -
     - 5
     - mA
   * - Load capacitance (on chip)
     -
     - 200
     -
     - pF

4. Electrical characteristics
=============================

The table gives each parameter at the three corners of section 3. Min
and max are taken over every corner, mismatch sample and load of the
row, and typ is the value at typical (the median where the row has
several there). Each figure comes from the ``.ci/run`` made on a clean
clone of commit 3294fe9 and was written by ``python3
tools/datasheet_table.py signoff/rimreg.toml
build/signoff/rimreg/spec/values.csv``. The ``.ci/run`` of commit
ef61ce5, which differs from it only in comments, descriptions and
documents, gave the same table. The source column names what was
simulated: the extracted core with every other block from its schematic,
the model, or both. Sign-off limits are given where the row has one, and
reported rows gate nothing. The power-down current is a stretch row.

.. list-table:: Electrical characteristics, CI run of commit 3294fe9
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Output error after enable and trim
     - 0.1, 1 and 5 mA
     - 6.675
     - 8.711
     - 15.08
     - mV
     - at least -20, at most 20
     - extracted core
   * - Output error after trim
     - 1 mA, 12 mismatch samples
     - -3.357
     - -0.397
     - 1.639
     - mV
     - at least -20, at most 20
     - extracted core
   * - Input offset before trim
     - 12 mismatch samples
     - -8.02
     - -1.475
     - 5.656
     - mV
     - reported
     - extracted core
   * - Input offset after trim
     - 12 mismatch samples
     - -0.4609
     - 0.02789
     - 0.5613
     - mV
     - at least -1.2, at most 1.2
     - extracted core
   * - Trim range, smaller direction
     - input-referred, testbench bias (above 1 uA at fast_hot)
     - 26.21
     - 26.21
     - 27.88
     - mV
     - at least 20
     - extracted core
   * - Trim step, four lower bits
     - input-referred, testbench bias (above 1 uA at fast_hot)
     - 0.8268
     - 0.8268
     - 0.8812
     - mV
     - reported
     - model
   * - Phase margin
     - 0.1 to 5 mA
     - 73.41
     - 76.55
     - 77.17
     - deg
     - at least 50
     - extracted core
   * - Phase margin
     - no load
     - 54.04
     - 66.68
     - 70.26
     - deg
     - at least 45
     - extracted core
   * - Margin of the Cc1 loop alone
     - no load to 5 mA
     - 66.21
     - 87.87
     - 158.6
     - deg
     - at least 45
     - extracted core
   * - Margin of the Cc0 loop
     - no load to 5 mA
     - 50.16
     - 60.32
     - 69.67
     - deg
     - at least 45
     - extracted core
   * - Undershoot
     - 0.1 to 5 mA in 1 us, block bench, testbench bias, gz at its DC operating point
     - 41.63
     - 52.51
     - 67.62
     - mV
     - at most 250
     - extracted core
   * - Enable to within 2 % of final
     - 5 mA, trim included
     - 3.443
     - 3.507
     - 3.595
     - us
     - at most 4
     - extracted core
   * - Peak output during start-up
     - 5 mA
     - 1.805
     - 1.812
     - 1.815
     - V
     - at most 1.85
     - extracted core
   * - Peak output during start-up
     - 0.1 mA
     - 1.807
     - 1.814
     - 1.818
     - V
     - at most 1.85
     - extracted core
   * - Enable to within 2 % of final after a short power-down
     - 0 and 20 uA, 0.2 and 0.5 us off
     - 3.355
     - 3.451
     - 3.537
     - us
     - at most 4
     - extracted core
   * - Output against final at ready after a short power-down
     - 0 and 20 uA, 0.2 and 0.5 us off
     - -1.16
     - 14.64
     - 21.4
     - mV
     - at least -36, at most 36
     - extracted core
   * - Supply rejection
     - 1 mA, DC
     - 61.59
     - 70.33
     - 72.17
     - dB
     - at least 55
     - extracted core
   * - Supply rejection
     - 1 mA, 100 kHz
     - 30.88
     - 37.7
     - 41.66
     - dB
     - at least 25
     - extracted core
   * - Supply rejection
     - 1 mA, 1 MHz
     - 7.631
     - 8.899
     - 10.22
     - dB
     - reported
     - extracted core
   * - Quiescent current
     - no load, clock stopped
     - 77.08
     - 77.08
     - 77.08
     - uA
     - at most 80
     - extracted core
   * - Power-down current
     - 100 C, 6 to 7 us after en falls from a burst, still falling
     - 67.81
     - 68.83
     - 71.48
     - nA
     - at most 100, stretch
     - extracted core
   * - Supply current from 1 to 2 us after en falls (average)
     - from 5 mA
     - 0.2356
     - 0.2814
     - 0.3414
     - uA
     - at most 1
     - extracted core
   * - Model against extracted core, undershoot
     - 0.1 to 5 mA in 1 us
     - 3.56
     - 5.519
     - 12.62
     - %
     - at most 20
     - model and extracted core
   * - Worst residual over 2000 offsets
     - model, full trim range
     - -0.7253
     - -0.5733
     - -0.5126
     - mV
     - at least -1.2, at most 1.2
     - model

The trim range and trim step grow with the bias current. The testbench's
bias mirror supplies more than the 1 uA of section 3 at fast_hot, so at
1 uA both are smaller than the table gives. The mirror gave 1.25 uA into
ibias at fast_hot (operating point of a copy of bench ``span`` with a
current meter, commit 66fb83e). The undershoot row comes from
the block bench of the loop, in which the stage-2 auto-zero node gz sits
at its DC operating point and not at the level that calibration stores
there (section 5).

5. Typical performance curves
=============================

The curves below were drawn by ``tools/plots.py`` from runs of the
sign-off's benches at the three corners with the core on its extracted
netlist: ``make plots`` on commit 2ffaa6a for the load step, start-up,
loop gain, supply rejection and model, and the trim runs of the
``.ci/run`` of commit f608738 for the offsets (``make plots-trim`` makes
the same runs afresh).

The load step of 0.1 to 5 mA and back with 1 us edges is shown first. The
undershoot is the dip within the rising ramp. The dip after the falling
edge at 10.3 us reaches 48 mV below the final value at fast_hot and is
not a row of the sign-off. The curve and the undershoot row of section 4
come from the block bench, with the testbench's bias and gz at its DC
operating point. In the whole regulator after its calibration, with 1 uA
of bias, the undershoot at fast_hot is larger than the table of section
4 gives.

.. image:: plots/loadstep.png

The start-up at 5 mA with calibration is shown from the enable edge. vout
dips 20 to 28 mV below ground for about 0.1 us just before the soft start
at every corner, and ready has a 96 mV negative spike on its rising edge
at slow_cold.

.. image:: plots/startup.png

The loop gain, broken at the divider tap by a Tian probe, is shown at 0.1
and 5 mA.

.. image:: plots/loop.png

The supply rejection at 1 mA falls below 0 dB between 2.8 and 3.5 MHz and
reaches -4.2 to -4.7 dB between 6 and 8 MHz, where a supply ripple is
amplified. This is part of the price of the compensation, beside the
undershoot.

.. image:: plots/psrr.png

The input-referred offset before and after trim is shown for the 12
mismatch samples of each corner.

.. image:: plots/trim.png

The model's load step is compared with the extracted core's at each corner
below.

.. image:: plots/model.png

6. Enable, calibration and ready sequence
=========================================

The sequence is counted in cycles of clk from the enable edge. The table
gives each step.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 50

   * - Step
     - Cycles
     - Time (us)
     - Function
   * - Enable synchroniser
     - 2 to 3
     - 0.3
     - en passes two flip-flops; a boost from en starts the bias lines
   * - Settle
     - 5
     - 0.5
     - bias lines and the DAC line settle, n2 auto-zeroed
   * - Sign
     - 3
     - 0.3
     - two equalise cycles, one integrate cycle, every DAC half dumped
   * - Magnitude bits 4 to 0
     - 15
     - 1.5
     - three cycles a bit, each bit kept while the decision equals the sign
   * - Release
     - 1
     - 0.1
     - n2 clamped, n1 equalised, half unit steered to the sign side, code
       stored when the search ran to its end
   * - Soft start
     - 6
     - 0.6
     - reference input ramped from a MIM capacitor to vref
   * - Wait
     - 6
     - 0.6
     - output settles into its band
   * - ready
     -
     - 3.85
     - ready asserted, loop in regulation; 3.85 us from the enable edge in
       bench ``startup`` at every corner

en must stay low until vin and vlogic are within their ranges of section
3. A calibration that runs while vin is still rising fails: it stores a
wrong code, the output then settles outside its band with ready high,
and vout can rise far above 1.8 V during the ramp.

hold (pass gate at vin, driver off, capacitors parked, output discharged)
is formed in the vin domain as cal OR NOT en, so a power-down never waits
for the clock. The discharge empties the 200 pF with a time constant of
about 0.1 us (slow_cold, bench ``reenable`` in the ``.ci/run`` of commit
3294fe9), so every soft start begins at 0 V with its ramp, whatever
charge a light load left on the output. An enable that follows a short
power-down therefore keeps the timing and the ready band of a cold one,
as the re-enable rows of section 4 give.
The stored code is written only if the search that made it ran to its end,
so en falling during a search leaves the previous code in place. rst_n
clears the stored code and forces hold, and a new search starts when en is
next seen high. The clock must run from the enable edge until ready. If
it stops during the search the regulator stays in hold. If it stops in the
soft start the reference input still reaches vref, the output stays below
1.85 V and ready stays low; the output then overshoots its final value by
up to 18.8 mV (slow_cold, 0.1 mA, bench ``clockstop`` in the ``.ci/run``
of commit 3294fe9), which the design
review's case R24 asks to remove and which is listed as open.

A decision that never changes, for example with the bias still low, is
taken as a valid full-scale code. The logic does not flag it.

7. Stored-code wake
===================

With cal_skip high at the enable edge the search is skipped, and after
the settle count the stored code is applied with the half unit steered.
The soft start and wait then follow as after a search, so ready rises
about 2.1 us after the enable edge. One run outside CI of a copy of bench
``reenable`` with cal_skip high at the second enable, on the circuit of
commit 3294fe9 (no load, 0.2 us off,
the three corners) gave ready 2.05 us after the enable edge and the output
within 2 % of final after 1.73 us at most (design failures, item 37).

The stored code keeps its value in DAC current, so its input-referred value
follows the trim step. The model gives a step of the four lower bits of
0.8241 mV at -40 C and 0.8304 mV at 100 C (typical process, 3.3 V,
testbench bias; run ``signoff sim signoff/rimreg.toml model --corner
typical --at temp=-40,100`` on commit 1b6e624), so a full-scale code
moves by at most 0.2 mV across the temperature range. The offset of the input pair itself
also moves. Between the three corners of the mismatch run (process,
supply and temperature together) the offset before trim of one sample
moved by up to 0.81 mV (sample 12, the ``.ci/run`` of commit f608738).
The offset at one process over temperature alone was not simulated. A
code reused away from the conditions at which it was found can therefore
leave the residual of section 4 plus that drift, which together can pass
the 1.2 mV that a fresh calibration meets.

The cal_skip wake has no transistor-level testbench in the sign-off yet:
every deck of the sign-off holds cal_skip low, and only the logic bench
drives it.

8. Power-down
=============

With en low, hold pulls the pass gate to vin and discharges the output,
the bias lines and ibias are cut off inside the IP, and the translator is
disabled. The table gives the
power-down figures.

.. list-table::
   :header-rows: 1
   :widths: 46 18 12 24

   * - Parameter
     - Worst
     - Unit
     - Where
   * - Supply current from 1 to 2 us after en falls from 5 mA (average),
       clock running or stopped
     - 0.341
     - uA
     - fast_hot
   * - Rise of vout after en falls at 5 mA
     - 0.440
     - mV
     - fast_hot
   * - Power-down current at 100 C, 6 to 7 us after en falls from a burst,
       still falling (stretch, at most 100 nA)
     - 71.5
     - nA
     - ff, 3.6 V, 100 C
   * - Supply current with vin up and vlogic at 0 V
     - 5.40
     - nA
     - fast_hot
   * - Peak vout with vin up and vlogic at 0 V, no load
     - 0.0002
     - mV
     - fast_hot

The figures come from the same ``.ci/run`` of commit 3294fe9, with the
core on its extracted netlist. The two currents after en falls are
averages over a window, read while they still fall. The datasheet gives
no figure for the settled current. With vlogic at 0 V every level
shifter reads as its inactive level, so the regulator stays powered down
until the logic drives en.

9. Layout
=========

The core (error amplifier, compensation capacitors, soft-start selects and
trim DAC) is drawn by ``layout/rimreg_core.tcl`` with the kit's device
generators and measures 131.1 by 219.2 um (28726 um2 in the ``.ci/run``
of commit 3294fe9). The input halves are common
centroid with dummies, and the DAC units are placed point-symmetrically.
Its configuration of kind analog, ``signoff/rimreg_core.toml``, found
no DRC error and an LVS match in the ``.ci/run`` of commit 3294fe9. The
pass device, driver, divider, bias, translator and level shifters are
simulated from their schematics. The calibration FSM goes
through the stock OpenROAD flow on sky130hd (``flow/``): 217 cells of
2475 um2 after synthesis, 3007 um2 placed at 44 % utilisation, routed
with no violation, with 6.55 ns of setup slack and 0.159 ns of hold slack
at the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty
corners with a 5 % derate, in the same ``.ci/run``.

.. image:: rimreg_core_layout.png

10. Model
=========

``model/rimreg.va`` is a Verilog-A model of the loop, the offset and the
trim, compiled by OpenVAF. The three stages are transconductances into
their node conductances and capacitances, Cc0 enters the split node and
Cc1 the MA1 diode through their switches, the pass stage is a driver with
degeneration into a diode and a pass device with mobility reduction, and
the output drives 200 pF. The input offset and the trim DAC enter stage 1
as currents per DAC half, steered by sign and magnitude, with the half
unit. The model bench (``model/bench.py``) takes every parameter from
block simulations of the same netlists at the same corner: held-node AC
runs of stages 1 and 2 fitted with the model's own small-signal equations,
static curves of the pass stage, the n1 current of each DAC half, and the
kit's capacitors. It then compares the model's load step with the
extracted core's and runs the calibration search over 2000 offsets drawn
with a fixed seed over the full trim range (31.5 times the mean step of
the four lower bits each way). The decision of each trial code is the
sign of the model's comparator current into n1 held at its equalised
level. The model is characterised in the same regulation fixture as the
loop and load-step benches, with the stage-2 auto-zero gate left where
the operating point puts it.
