.. ------------------------------------------------------------------------
.. design_review.rst    findings on the rimreg plan and their status
.. ------------------------------------------------------------------------

=======================
rimreg design review
=======================

1. Scope
========

The plan was reviewed against the specification before design work
started, and a second set of cases was read from the plan afterwards. Each
finding below names a case that fails, how serious it is, the fix built
into the design, and the bench or row that covers it. A row listed as
pending is run and printed but not met yet, with its reason in
``signoff/pending``. Figures in sections 2 and 3 were those of the first
cut; section 4 quotes the ``signoff run`` that made the README's table,
with the core on its extracted netlist, at the worst of the three corners.

2. Findings of the first review
===============================

The table gives the serious findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Release drives the pass device fully on, vout rises far above 1.8 V
     - serious
     - Release cycle with n2 clamped and n1 equalised, linear soft start of
       the reference input from a follower that stops at vref, degenerated
       driver with a current limit near 0.55 mA, class-AB sink at n2 from
       the stage-1 diode
     - rows ``release_peak``, ``startup_peak``, ``release_hot_peak`` and
       ``release_hot_settled`` (fast_hot, no load and 0.1 mA)
   * - R2
     - Power-down waits for the clock, vout follows n2 up
     - serious
     - hold = cal OR NOT en formed in the vin domain, bias gated after hold
       through two more inverters, en clearing the FSM asynchronously
     - rows ``enoff_vout`` and ``enoff_supply`` (clock stopped and running,
       5 mA), bench ``powerdown``
   * - R3
     - A late abort stores a code decided on a dying comparator
     - serious
     - search-valid flag cleared by en, checked at the store edge
     - logic bench, three late aborts each followed by a cal_skip enable
   * - R4
     - Half unit on during the search leaves up to 1 LSB
     - serious
     - half unit dumped during all six decisions, steered after the last
     - logic bench sweep over every code boundary; row ``trim_record``,
       the model's search over 2000 offsets of the full trim range
   * - R5
     - The comparator threshold is not the regulator's zero
     - serious
     - n1 equalised to d1 with a half-size dummy on each side; in each
       equalise cycle three eighths of the n2 sink are diode-connected to n2
       and their gate stored, with a half-size dummy on each side of that
       switch too, so n2 starts at its trip point with the stage-2 mismatch
       cancelled (failure 24);
       translator auto-zeroed; stage-2 input at the load's density; dumped
       DAC current split between both load sources
     - bench ``trim`` (12 samples a corner); rows ``offset_trimmed`` and
       ``finite_gain`` are met, row ``threshold_gap`` is pending, see R11
       and R22 in section 4
   * - R6
     - Bias lines start too slowly, MSB decided on an 80 % DAC
     - serious
     - boost of the DAC line from en to the start of the sign decision
       (R15), DAC
       units of w=1.25 l=8 at about 80 nA, ibias with real compliance in
       every bench; a settle count of five cycles, so that on a cold
       enable the tail line and n2 have settled when the sign integration
       starts (failure 34)
     - row ``dac_line_msb``; row ``offset_trimmed``, read after the first
       enable from reset
   * - R7
     - No load is unstable, pass-gate pole below the crossover
     - serious
     - output-stage ratio of 10, divider current, degenerated driver
     - row ``phase_margin_noload``, bench ``quiescent``
   * - R8
     - Cc0 acts at half its value
     - serious
     - Cc0 drawn at its full value, five 29.5 um MIM units
     - bench ``loop`` prints the crossover
   * - R9
     - Local Miller loops not shown stable
     - serious
     - each loop broken in its capacitor branch by a Tian probe, innermost
       first
     - rows ``miller_cc1_margin`` and ``miller_cc0_margin`` at the three
       corners, from no load to 5 mA, on the extracted core
   * - R10
     - The planted DAC fault could fail no row
     - serious
     - the model's trim record row and the short-MSB fault aimed at it
     - row ``trim_record`` at the three corners; fault
       ``dac_msb_half_short`` (half a of the MSB 12 units in place of 16)
       fails it, while ``trim_span`` and ``model_agreement`` still pass

The minor findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Failing case
     - Fix
     - Covered by
   * - Parked plates jump at release after a short gap
     - bottom plates stay on vout, top plates park on replicas of s2 and of
       the MA1 diode
     - rows ``gap_peak`` and ``gap_output``
   * - ibias from vin is counted in power-down
     - ibias is cut inside the IP while en is low
     - bench ``powerdown``
   * - offset_before included the half unit
     - the reset code keeps it dumped (half stays 0 after a cal_skip enable
       with the reset code)
     - bench ``trim``, logic bench
   * - Noise counted at 1 sigma
     - budget at 3 sigma, estimate from .noise
     - bench ``noise``, row ``noise_3sigma`` (R20)
   * - reltol 1e-3 allows 1 mV errors in the offset
     - trim decks run at reltol 1e-4
     - row ``trim_reltol``
   * - Undershoot margin at hot transistors with high caps
     - Cc0 keeps its units acting
     - row ``undershoot`` at every corner
   * - Tail headroom at slow_cold and 3.0 V
     - tail Vdsat 0.2 V, pair in its own n-well tied to the tail
     - every bench at slow_cold
   * - Supply rejection at 100 kHz is the outer loop alone
     - not so: the tail current followed vin through the drain
       conductance of its L=2 copies, which set the open-loop path at
       fast_hot; the tail line is at L=2.5 (failure 26)
     - row ``psrr_100k``
   * - Translator draws current in power-down
     - enabled only with en, cal and not half
     - bench ``translator``, bench ``powerdown``
   * - Switch resistance at slow_cold
     - input gates sized for 4 kOhm or less
     - every bench at slow_cold
   * - An unknown decision can reach the FSM
     - one-threshold bridge at vlogic / 2
     - every bench with the FSM
   * - A stored code drifts with temperature
     - the datasheet states the drift for cal_skip
     - datasheet section 7, from the model's trim step at -40 and 100 C and
       the mismatch run; the cal_skip wake itself has no transistor bench yet
   * - The fb gates can overlap at release
     - break before make in the control decode
     - bench ``control``
   * - Clock stopping in calibration, reset in regulation
     - hold stays on while the clock is stopped, reset forces hold
     - logic bench

3. Cases from the second review
===============================

The second review worked three cases through the plan. Each held.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A small n1 capacitance for trim gain lets the Cc0 loop oscillate
     - serious
     - five 29.5 um MIM units at n1 in regulation, parked on vref in
       calibration, sized with Cc1 (19 um MIM) from the Miller-loop margins
       from no load to 5 mA
     - row ``miller_cc0_margin`` at the three corners
   * - 2
     - en falling at the store edge leaves a mixed code
     - serious
     - two code registers, the idle one written, a select bit flipped one
       cycle later if the search is still valid
     - logic bench late aborts
   * - 3
     - hold clamps n2 and stops the translator during the search
     - serious
     - clamp = NOT en OR (cal AND half), translator on only with en AND cal
       AND NOT half, n2 auto-zero = en AND eq AND NOT half, half high in
       every release cycle
     - bench ``control``, every bench with the FSM

4. Findings of the review of the landed circuit
===============================================

The review reran CI on a clean clone and read the netlists, the decks and
the waveforms of function and startup. Each finding is listed with its
status and the row or run that covers it. Figures are from the runs named
in the README's table unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Status
     - Fix
     - Covered by
   * - R11
     - The comparator balances stage 1 at n1 = d1 while regulation leaves
       n1 where stage 2 needs it, so the trimmed offset is not the one
       that regulation sees
     - partly met: ``offset_trimmed`` met, -0.46 to 0.56 mV over the 36
       samples on the extracted core, and ``finite_gain`` met (0.0971 mV
       at most, 0.072 mV in the run of d0ace3e, before the plate buffer
       and the degeneration at l=3.5 of failure 29) with gz shielded from
       n2 in the layout (failure 27); ``threshold_gap`` out of reach
       after three recorded attempts (the part not seen by the comparator
       reaches -0.17 mV at slow_cold)
     - stage 2 rebuilt as eight input units into a cascoded mirror, with a
       fixed sink and an auto-zeroed sink, so the gain from the input to
       n2 is 80 to 93 dB at 1 mA; the driver degeneration cut to about
       1.1 kOhm (1.08 kOhm at typical) so n2 needs less range; each
       decision has two equalise cycles (failure 21); dummies on both sides of the equalise and
       auto-zero switches (failure 24)
     - rows ``offset_trimmed``, ``stage1_gain`` and ``finite_gain`` (the
       bound ``|n1 - d1| / 80`` on the difference between the regulated and the
       comparator's offset, each sample); the loop bench prints the DC gain
       from the input to n1 - d1 and to n2 (``input_to_n2_gain``). The
       trim bench prints each sample's comparator threshold, its offset
       before trim and the regulated offset less the threshold, from a
       probed first search (row ``threshold_gap``)
   * - R12
     - n2 has no headroom at slow_cold and 5 mA
     - met
     - driver and enable switch at w=40, degeneration about 1.1 kOhm,
       output-stage ratio 10, cascoded stage-2 mirror
     - row ``n2_headroom`` (at least 0.5 V)
   * - R13
     - Soft start ends short of vref, a step at hand-over
     - met
     - a slew-limited vref follower that settles onto vref (failures 17
       and 18)
     - rows ``ramp_end``, ``startup_peak`` and the ``softstart_*`` rows
   * - R14
     - ready rises with vout outside its band
     - met
     - a WAIT state of six cycles from the hand-over to ready
     - rows ``ready_error_5ma``, ``ready_after_5ma``,
       ``ready_error_light`` and ``ready_after_light``
   * - R15
     - The DAC boost is a one-shot set by an RC
     - met on the extracted core: 0.39 % at worst over the three corners,
       at most 0.75 % at each process corner at -40, 27 and 100 C (the
       crossing run of f53623e, before the settle count grew by a cycle;
       0.71 % at ss_hot_3v0 after it, on 2912f36)
     - a 75-unit boost diode tied to the DAC line by a latch that the
       sequence sets at en and clears where equalise first falls, at the
       start of the sign decision, whose code is common mode (failures 19,
       23 and 28). That edge comes 200 ns after the settle count ends,
       because equalise is the only sequence signal the bias block sees
     - row ``dac_line_msb``; bench ``startup`` with ``--at
       temp=-40,27,100``; ``make crossings`` (rimreg crossing corners, section 9)
   * - R16
     - Margins leave nothing for extraction
     - rows met on the extracted core, aim partly met: the Cc0 loop keeps
       50.2 degrees with no load at typical, under the aim of 55, and
       ``psrr_100k`` is 30.9 dB at fast_hot; ``psrr_dc`` keeps 61.6 dB at
       fast_hot, above the aim of 60, and the phase margin with no load is
       54.0 degrees at fast_hot, just under the aim of 55
     - Cc0 as five 29.5 um MIM units, stage-2 redesign, damping network at
       n2 cut in hold and lowered to 300 kOhm (failure 25), the tail line
       at L=2.5 (failure 26); the core drawn and every row on it run on its
       extraction
     - rows ``phase_margin``, ``phase_margin_noload``,
       ``miller_cc0_margin``, ``miller_cc1_margin``, ``psrr_dc`` and
       ``psrr_100k`` on the extracted core
   * - R17
     - Level shifters power up in an undefined state with vlogic down
     - met
     - a vlogic-absence detector forces every shifter inactive (failures 11
       and 12)
     - rows ``shifter_nologic``, ``shifter_nologic_mismatch`` (12 samples
       a corner) and ``nologic_vout``, ``nologic_controls``,
       ``nologic_supply`` (whole regulator, a run a corner)
   * - R18
     - The block benches have no row, so CI never runs them
     - met
     - each block bench has rows that state its job
     - rows ``shifter_*``, ``translator_*``, ``control_*``
   * - R19
     - loadstep's undershoot can print under 10 mV
     - met
     - ``as_printed = ["undershoot_mv"]`` on loadstep
     - row ``undershoot``
   * - R20
     - The noise term of the offset budget is not estimated
     - met, as an estimate
     - bench ``noise``: .noise in regulation at 1 mA, input-referred,
       integrated from 1 kHz to 5 MHz (the noise bandwidth of a 100 ns
       window), times three
     - row ``noise_3sigma`` (reported, no limit)
   * - R21
     - The plan's hold text was stale; the circuit was already right
     - met
     - none in the circuit; the behaviour stays under test
     - rows ``enoff_vout``, ``enoff_supply`` and the logic bench
   * - R22
     - The offset budget once n2 is cascoded
     - partly met: the finite-gain bound is 0.0971 mV at most, but the
       measured gap between the regulated offset and the comparator
       threshold reaches -0.17 mV at slow_cold, against about 0.1 mV in the
       budget, and is out of reach after three attempts;
       the noise estimate is 0.71 to 1.01 mV at 3 sigma, which the budget
       does not hold
     - the budget is taken from the runs: the finite-gain term is bounded
       per sample, the noise term estimated, the rest is the search
     - rows ``finite_gain``, ``threshold_gap``, ``noise_3sigma`` and
       ``offset_trimmed``
   * - R23
     - No-load stability is set by the output pole gm_pass / C_L, not by
       the pass-gate pole
     - met: 54.0 degrees or more with no load on the extracted core
     - the no-load loop is held by the divider current and Cc0 units; the
       margin is measured, not budgeted
     - row ``phase_margin_noload`` on the extracted core
   * - R24
     - The clock stops during the soft start
     - partly met: ready stays low and vout settles within 2.3 mV of
       1.8 V, but vout passes its final value by up to 18.8 mV as the
       ramp lands (slow_cold, 0.1 mA), the landing that the running clock
       shows as well; the peak stays under the 1.85 V of
       ``startup_peak``; listed in ``signoff/pending``
     - the input stays on the ramp, which ends at vref; ready only comes
       from the count
     - bench ``clockstop`` (clock stopped after the third soft-start
       edge, 0.1 and 5 mA): rows ``clockstop_peak`` (at most 1.85 V),
       ``clockstop_ready``, ``clockstop_soft``, ``clockstop_output`` and
       the reported ``clockstop_over_final``
   * - R25
     - A light-load enable after a short power-down ramps below a still
       charged output, and ready rises 0.58 V low
     - met
     - vout discharged while hold is high (failure 37)
     - rows ``reenable_*``, no load and 20 uA
   * - R26
     - Datasheet conditions omit the testbench bias, the undershoot's
       block bench, decaying supply currents and en before vin
     - met
     - conditions stated, en low until the supplies are in range
     - datasheet sections 3 to 6 and 8
