.. ------------------------------------------------------------------------
.. crossings.rst    rimreg blocks at the crossing corners
.. ------------------------------------------------------------------------

========================
rimreg crossing corners
========================

1. Crossings
============

The rows of the sign-off are judged at three locked corners, in which
process, supply, temperature and passives move together: typical (tt,
3.3 V, 27 C), slow_cold (ss, res and cap high, 3.0 V, -40 C, vlogic
1.62 V) and fast_hot (ff, res and cap low, 3.6 V, 100 C, vlogic 1.98 V).
A block whose timing or balance relies on them moving together can fail
where they cross. Before the corners are closed, the shortest bench of
each block is therefore run once at every crossing that the specified
ranges allow (3.0 to 3.6 V, -40 to 100 C), without mismatch and outside
CI.

The crossing corners are listed in the table below. Each ss and ff corner
keeps the passives and vlogic of its locked corner, and sf and fs keep
those of typical. The locked corners themselves are not run again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vin (V)
     - Temperature (C)
     - res and cap
     - vlogic (V)
     - Crossing
   * - ss_cold_3v6
     - ss
     - 3.6
     - -40
     - high
     - 1.62
     - slow and cold at the high supply
   * - ff_hot_3v0
     - ff
     - 3.0
     - 100
     - low
     - 1.98
     - fast and hot at the low supply
   * - tt_cold_3v3
     - tt
     - 3.3
     - -40
     - typical
     - 1.8
     - process at the cold end
   * - tt_hot_3v3
     - tt
     - 3.3
     - 100
     - typical
     - 1.8
     - process at the hot end
   * - ss_hot_3v0
     - ss
     - 3.0
     - 100
     - high
     - 1.62
     - process at the hot end
   * - ff_cold_3v6
     - ff
     - 3.6
     - -40
     - low
     - 1.98
     - process at the cold end
   * - sf_cold_3v3
     - sf
     - 3.3
     - -40
     - typical
     - 1.8
     - process at the cold end
   * - sf_hot_3v3
     - sf
     - 3.3
     - 100
     - typical
     - 1.8
     - process at the hot end
   * - fs_cold_3v3
     - fs
     - 3.3
     - -40
     - typical
     - 1.8
     - process at the cold end
   * - fs_hot_3v3
     - fs
     - 3.3
     - 100
     - typical
     - 1.8
     - process at the hot end
   * - ff_hot_3v6_rchigh
     - ff
     - 3.6
     - 100
     - high
     - 1.98
     - passives against transistors
   * - ss_cold_3v0_rclow
     - ss
     - 3.0
     - -40
     - low
     - 1.62
     - passives against transistors
   * - ss_room_3v0
     - ss
     - 3.0
     - 27
     - high
     - 1.62
     - start-up only, DAC line at 27 C
   * - ff_room_3v6
     - ff
     - 3.6
     - 27
     - low
     - 1.98
     - start-up only, DAC line at 27 C
   * - sf_room_3v3
     - sf
     - 3.3
     - 27
     - typical
     - 1.8
     - start-up only, DAC line at 27 C
   * - fs_room_3v3
     - fs
     - 3.3
     - 27
     - typical
     - 1.8
     - start-up only, DAC line at 27 C

The corners are written once, in ``crossings/corners.toml``.
``crossings/rimreg_crossings.toml`` includes ``signoff/rimreg.toml`` and
adds them, and ``crossings/rimreg_core_crossings.toml`` does the same for
``signoff/rimreg_core.toml``. ``signoff validate`` reads both
configurations without error.

2. Runs
=======

The figures of sections 3 to 9 come from one run of ``make crossings`` on
commit f53623e, the circuit with the stage-2 plate buffer and the driver
degeneration at l=3.5 (design failures, items 29 and 32). For each bench
the target runs

::

    signoff sim crossings/rimreg_crossings.toml BENCH --corner CORNERS \
        --samples 0 -j 2 --out build/crossings/BENCH

with the corner lists of the Makefile, and the core's span through
``crossings/rimreg_core_crossings.toml``. The printout of each bench is
kept in ``build/crossings/BENCH.txt`` and every run's deck and log under
``build/crossings/BENCH/spec``. ``--samples 0`` leaves out the rows with
mismatch samples, so each bench runs once a corner with no mismatch. The
benches ``startup`` and ``core_span`` hold the core on its extracted
netlist, and the block benches hold schematics only. The target is not
part of CI, and the run took about 47 min of wall time on 2 cores, at low
priority beside other runs.

Four rows of the soft-start bench sweep temperature over -40 and 100 C,
and ``signoff sim`` keeps that sweep at every corner, so each corner of
that bench was also run at its other temperature end. The table gives the
run at the corner's own temperature, and every row was met in the other
runs as well.

The tables were written by ``python3 tools/crossings_table.py
build/crossings``. Each has a line per corner and a column per row, with
the row's limit in the heading, and names the rows missed at that corner.

3. Summary
==========

The table below gives the outcome of each bench over its crossing corners.
Every row is met at every crossing in this run. Section 10 lists the rows
that an earlier run missed and what changed for them.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Rows missed
     - Closest row
   * - ``shifter``
     - 12
     - none
     - ``shifter_delay`` 4.13 ns at ss_hot_3v0 (at most 5)
   * - ``shifter_off``
     - 12
     - none
     - ``shifter_leakage_nologic`` 0.164 nA at sf_hot_3v3 (at most 0.3)
   * - ``translator``
     - 12
     - none
     - ``translator_step_up`` and ``translator_step_down`` at their
       limit of 1 mV at sf_cold_3v3 and ff_hot_3v0 (the bench steps in
       0.5 mV)
   * - ``control``
     - 12
     - none
     - ``control_deadtime_fb`` and ``control_deadtime_ramp`` 3.2 ns at
       ff_cold_3v6 (at least 2)
   * - ``softstart``
     - 12, each at both temperature ends
     - none
     - ``softstart_settle`` 371 ns at ss_hot_3v0 and 100 C (at most 450)
   * - ``core_span``
     - 12
     - none
     - 21.5 mV at ss_cold_3v0_rclow (at least 20)
   * - ``startup``
     - 16
     - none
     - ``ready_after_5ma`` 33.2 mV and ``ready_error_5ma`` -33.2 mV at
       ss_hot_3v0 (36 mV), ``ramp_end`` 8.5 mV there (10 mV)

The start-up at ss_hot_3v0 is met with thin margins: 2.8 mV on the ready
rows and 1.5 mV on ``ramp_end``. Extraction of the blocks outside the core
and mismatch, neither in this run, can take them.

After this run the FSM's settle count grew from four cycles to five
(commit 2912f36, design failures, item 34), which delays every start-up
by 100 ns. The start-up bench was rerun at ss_hot_3v0 only (``signoff sim
crossings/rimreg_crossings.toml startup --corner ss_hot_3v0 --samples
0``): ``startup`` 3.84 us against 4 us, ``ramp_end`` 8.54 mV, the ready
rows at -33.2 and 33.2 mV, a peak of 1.817 V and ``dac_line_msb``
0.71 %. The other fifteen start-up corners were not rerun, so their
settle times in section 9 are 0.1 us short of the present circuit's.

4. Level shifter
================

The shifter bench (``bench/blocks/shifter.sp``, vlogic up) gives these
figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``shifter_delay`` (ns), at most 5
     - ``shifter_leakage`` (nA), at most 0.3
     - Rows missed
   * - ss_cold_3v6
     - 3.410
     - 0.041
     - none
   * - ff_hot_3v0
     - 2.793
     - 0.147
     - none
   * - tt_cold_3v3
     - 2.455
     - 0.038
     - none
   * - tt_hot_3v3
     - 3.133
     - 0.101
     - none
   * - ss_hot_3v0
     - 4.127
     - 0.069
     - none
   * - ff_cold_3v6
     - 1.919
     - 0.042
     - none
   * - sf_cold_3v3
     - 2.518
     - 0.040
     - none
   * - sf_hot_3v3
     - 3.131
     - 0.222
     - none
   * - fs_cold_3v3
     - 2.469
     - 0.040
     - none
   * - fs_hot_3v3
     - 3.195
     - 0.098
     - none
   * - ff_hot_3v6_rchigh
     - 2.503
     - 0.170
     - none
   * - ss_cold_3v0_rclow
     - 3.439
     - 0.034
     - none

The shifter bench with vlogic down (``bench/blocks/shifter_off.sp``)
gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``shifter_leakage_nologic`` (nA), at most 0.3
     - ``shifter_nologic``, at most 0
     - Rows missed
   * - ss_cold_3v6
     - 0.032
     - 0
     - none
   * - ff_hot_3v0
     - 0.109
     - 0
     - none
   * - tt_cold_3v3
     - 0.030
     - 0
     - none
   * - tt_hot_3v3
     - 0.076
     - 0
     - none
   * - ss_hot_3v0
     - 0.054
     - 0
     - none
   * - ff_cold_3v6
     - 0.032
     - 0
     - none
   * - sf_cold_3v3
     - 0.030
     - 0
     - none
   * - sf_hot_3v3
     - 0.164
     - 0
     - none
   * - fs_cold_3v3
     - 0.030
     - 0
     - none
   * - fs_hot_3v3
     - 0.070
     - 0
     - none
   * - ff_hot_3v6_rchigh
     - 0.120
     - 0
     - none
   * - ss_cold_3v0_rclow
     - 0.027
     - 0
     - none

5. Translator
=============

The translator bench (``bench/blocks/translator.sp``) gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``translator_step_up`` (mV), at most 1
     - ``translator_step_down`` (mV), at most 1
     - ``translator_gated`` (mV), at most 100
     - ``translator_disabled`` (mV), at most 100
     - ``translator_supply_disabled`` (nA), at most 5
     - Rows missed
   * - ss_cold_3v6
     - 0.500
     - 0.500
     - 6.431
     - 0.002
     - 0.463
     - none
   * - ff_hot_3v0
     - 0.500
     - 1.000
     - 0.250
     - 0.002
     - 1.214
     - none
   * - tt_cold_3v3
     - 0.500
     - 0.500
     - 0.573
     - 0.001
     - 0.471
     - none
   * - tt_hot_3v3
     - 0.500
     - 1.000
     - 0.728
     - 0.003
     - 0.878
     - none
   * - ss_hot_3v0
     - 0.500
     - 1.000
     - 9.291
     - 0.004
     - 0.788
     - none
   * - ff_cold_3v6
     - 0.500
     - 0.500
     - 0.467
     - 0.001
     - 0.464
     - none
   * - sf_cold_3v3
     - 1.000
     - 0.500
     - 0.386
     - 0.001
     - 0.481
     - none
   * - sf_hot_3v3
     - 0.500
     - 0.500
     - 0.396
     - 0.003
     - 1.967
     - none
   * - fs_cold_3v3
     - 0.500
     - 0.500
     - 0.736
     - 0.001
     - 0.435
     - none
   * - fs_hot_3v3
     - 0.500
     - 0.500
     - 1.008
     - 0.003
     - 0.793
     - none
   * - ff_hot_3v6_rchigh
     - 0.500
     - 1.000
     - 0.282
     - 0.002
     - 1.214
     - none
   * - ss_cold_3v0_rclow
     - 0.500
     - 0.500
     - 5.143
     - 0.002
     - 0.463
     - none

6. Control decode
=================

The control bench (``bench/blocks/control.sp``) gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``control_decode``, at most 0
     - ``control_deadtime_fb`` (ns), at least 2
     - ``control_deadtime_ramp`` (ns), at least 2
     - ``control_leakage`` (nA), at most 3
     - Rows missed
   * - ss_cold_3v6
     - 0
     - 4.100
     - 4.100
     - 0.450
     - none
   * - ff_hot_3v0
     - 0
     - 6.100
     - 6.100
     - 0.677
     - none
   * - tt_cold_3v3
     - 0
     - 4.000
     - 4.100
     - 0.440
     - none
   * - tt_hot_3v3
     - 0
     - 6.100
     - 6.200
     - 0.550
     - none
   * - ss_hot_3v0
     - 0
     - 8.000
     - 8.000
     - 0.467
     - none
   * - ff_cold_3v6
     - 0
     - 3.200
     - 3.200
     - 0.439
     - none
   * - sf_cold_3v3
     - 0
     - 4.100
     - 4.200
     - 0.469
     - none
   * - sf_hot_3v3
     - 0
     - 6.100
     - 6.100
     - 0.917
     - none
   * - fs_cold_3v3
     - 0
     - 4.000
     - 4.100
     - 0.375
     - none
   * - fs_hot_3v3
     - 0
     - 6.200
     - 6.200
     - 0.487
     - none
   * - ff_hot_3v6_rchigh
     - 0
     - 4.900
     - 4.900
     - 0.717
     - none
   * - ss_cold_3v0_rclow
     - 0
     - 5.400
     - 5.400
     - 0.419
     - none

7. Soft start
=============

The soft-start bench (``bench/blocks/softstart.sp``) gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``softstart_error`` (mV), -10 to 10
     - ``softstart_settle`` (ns), at most 450
     - ``softstart_overshoot`` (mV), at most 5
     - ``softstart_drift`` (mV), -2 to 2
     - ``softstart_on`` (uA), 2 to 4
     - ``softstart_off`` (nA), at most 3
     - ``softstart_hold`` (mV), at most 3
     - Rows missed
   * - ss_cold_3v6
     - 0.661
     - 337.6
     - 0.000
     - 0.038
     - 3.036
     - 0.874
     - 0.025
     - none
   * - ff_hot_3v0
     - 0.777
     - 301.7
     - 2.421
     - -0.131
     - 2.842
     - 1.558
     - 0.017
     - none
   * - tt_cold_3v3
     - 0.476
     - 313.5
     - 0.009
     - -0.004
     - 2.962
     - 0.895
     - 0.024
     - none
   * - tt_hot_3v3
     - 1.192
     - 325.7
     - 1.322
     - -0.300
     - 2.911
     - 1.516
     - 0.023
     - none
   * - ss_hot_3v0
     - 1.668
     - 371.2
     - 0.577
     - -0.562
     - 2.891
     - 1.692
     - 0.031
     - none
   * - ff_cold_3v6
     - 0.337
     - 279.1
     - 0.230
     - -0.002
     - 3.041
     - 0.805
     - 0.034
     - none
   * - sf_cold_3v3
     - 0.263
     - 318.0
     - 0.007
     - -0.004
     - 2.943
     - 0.952
     - 0.026
     - none
   * - sf_hot_3v3
     - 0.935
     - 330.6
     - 1.139
     - -0.316
     - 2.891
     - 1.617
     - 0.030
     - none
   * - fs_cold_3v3
     - 0.718
     - 309.6
     - 0.039
     - -0.008
     - 2.983
     - 0.836
     - 0.023
     - none
   * - fs_hot_3v3
     - 1.433
     - 321.6
     - 1.451
     - -0.270
     - 2.932
     - 1.420
     - 0.028
     - none
   * - ff_hot_3v6_rchigh
     - 0.747
     - 345.8
     - 0.048
     - -0.044
     - 3.018
     - 1.386
     - 0.016
     - none
   * - ss_cold_3v0_rclow
     - 0.633
     - 299.9
     - 0.775
     - -0.013
     - 2.845
     - 0.993
     - 0.020
     - none

8. Trim span of the core
========================

The span bench of the drawn core (``bench/core_span.sp``, row ``core_span``
of ``signoff/rimreg_core.toml``) gives these figures. The bench holds the
bias block's boost latch in its sequenced state and finds each balance by
bisection (design failures, item 32); the figures of the earlier run came
from a DC sweep through that latch.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``core_span`` (mV), at least 20
     - Rows missed
   * - ss_cold_3v6
     - 30.60
     - none
   * - ff_hot_3v0
     - 22.08
     - none
   * - tt_cold_3v3
     - 26.08
     - none
   * - tt_hot_3v3
     - 26.36
     - none
   * - ss_hot_3v0
     - 28.07
     - none
   * - ff_cold_3v6
     - 25.81
     - none
   * - sf_cold_3v3
     - 25.41
     - none
   * - sf_hot_3v3
     - 26.10
     - none
   * - fs_cold_3v3
     - 26.79
     - none
   * - fs_hot_3v3
     - 26.64
     - none
   * - ff_hot_3v6_rchigh
     - 34.15
     - none
   * - ss_cold_3v0_rclow
     - 21.55
     - none

The span follows the passives more than the transistors: it is lowest
with res and cap low (21.5 mV at ss_cold_3v0_rclow).

9. Start-up
===========

The start-up bench of the whole regulator (``bench/startup.sp``, 5 mA)
gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``startup`` (us), at most 4
     - ``startup_peak`` (V), at most 1.85
     - ``dac_line_msb`` (%), at most 1
     - ``n2_headroom`` (V), at least 0.5
     - ``ramp_end`` (mV), -10 to 10
     - ``ready_error_5ma`` (mV), -36 to 36
     - ``ready_after_5ma`` (mV), at most 36
     - Rows missed
   * - ss_cold_3v6
     - 3.458
     - 1.812
     - 0.120
     - 1.736
     - 5.774
     - 10.32
     - 11.06
     - none
   * - ff_hot_3v0
     - 3.372
     - 1.811
     - 0.321
     - 1.375
     - 2.807
     - 10.57
     - 10.64
     - none
   * - tt_cold_3v3
     - 3.309
     - 1.810
     - 0.133
     - 1.538
     - 2.164
     - 8.892
     - 8.892
     - none
   * - tt_hot_3v3
     - 3.531
     - 1.811
     - 0.320
     - 1.573
     - 5.794
     - 3.716
     - 11.05
     - none
   * - ss_hot_3v0
     - 3.741
     - 1.817
     - 0.748
     - 1.018
     - 8.537
     - -33.16
     - 33.15
     - none
   * - ff_cold_3v6
     - 3.163
     - 1.806
     - 0.003
     - 2.051
     - -0.110
     - 1.933
     - 1.933
     - none
   * - sf_cold_3v3
     - 3.320
     - 1.808
     - 0.140
     - 1.633
     - 1.965
     - 6.938
     - 6.937
     - none
   * - sf_hot_3v3
     - 3.498
     - 1.809
     - 0.326
     - 1.668
     - 4.435
     - 4.321
     - 9.111
     - none
   * - fs_cold_3v3
     - 3.313
     - 1.813
     - 0.126
     - 1.443
     - 2.635
     - 11.40
     - 11.40
     - none
   * - fs_hot_3v3
     - 3.574
     - 1.814
     - 0.311
     - 1.479
     - 7.459
     - 2.027
     - 13.90
     - none
   * - ff_hot_3v6_rchigh
     - 3.554
     - 1.811
     - 0.151
     - 1.929
     - 5.688
     - 1.204
     - 10.53
     - none
   * - ss_cold_3v0_rclow
     - 3.312
     - 1.810
     - 0.397
     - 1.205
     - 2.513
     - 9.255
     - 9.255
     - none
   * - ss_room_3v0
     - 3.603
     - 1.817
     - 0.587
     - 1.018
     - 6.718
     - -0.523
     - 17.45
     - none
   * - ff_room_3v6
     - 3.236
     - 1.806
     - 0.074
     - 2.078
     - 0.889
     - 3.844
     - 3.844
     - none
   * - sf_room_3v3
     - 3.412
     - 1.807
     - 0.232
     - 1.653
     - 3.128
     - 6.330
     - 6.816
     - none
   * - fs_room_3v3
     - 3.432
     - 1.815
     - 0.216
     - 1.463
     - 4.755
     - 13.80
     - 14.31
     - none

The design review asks for the DAC line error at the MSB trial at -40, 27
and 100 C at each process corner. The table below gives
``dac_line_msb`` (%, at most 1) in that arrangement, with every corner
of this run that falls in a cell. The three cells of the locked corners
hold no run of their own here; the README's table gives their sign-off
figures.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 27 C
     - 100 C
   * - tt
     - 0.133 (tt_cold_3v3)
     - typical, locked, not run
     - 0.320 (tt_hot_3v3)
   * - ss
     - 0.120 (ss_cold_3v6); 0.397 (ss_cold_3v0_rclow); slow_cold, locked,
       not run
     - 0.587 (ss_room_3v0)
     - 0.748 (ss_hot_3v0)
   * - ff
     - 0.003 (ff_cold_3v6)
     - 0.074 (ff_room_3v6)
     - 0.321 (ff_hot_3v0); 0.151 (ff_hot_3v6_rchigh); fast_hot, locked, not
       run
   * - sf
     - 0.140 (sf_cold_3v3)
     - 0.232 (sf_room_3v3)
     - 0.326 (sf_hot_3v3)
   * - fs
     - 0.126 (fs_cold_3v3)
     - 0.216 (fs_room_3v3)
     - 0.311 (fs_hot_3v3)

The ss corners at 3.0 V are the worst, 0.75 % at ss_hot_3v0, and every
cell meets the row.

10. Failures of the earlier run
===============================

An earlier run of ``make crossings`` (commit f27d6d4, circuit of 5aa7510)
missed these rows. Each was mended in the circuit or the bench, and the
run of section 2 meets all of them. The design failures document holds
each one's cause and fix.

.. list-table::
   :header-rows: 1

   * - Bench
     - Missed in the earlier run
     - Fix (design failures item)
   * - ``shifter``
     - ``shifter_leakage`` 0.386 nA and ``shifter_leakage_nologic``
       0.328 nA at sf_hot_3v3 (at most 0.3)
     - off NMOS devices at L of 1 to 2 um (31)
   * - ``translator``
     - ``translator_step_up`` at five corners (20 mV at sf_cold_3v3) and
       ``translator_step_down`` at four (10 mV at fs_cold_3v3), at most 1
       mV
     - a reference half for stage 1 on the same switch lines, a mirror
       stage 2 and an auto-zeroed stage 3 (30)
   * - ``startup``
     - ``dac_line_msb`` 2.65 % at ss_cold_3v0_rclow, 2.12 % at
       ss_room_3v0 and 1.42 % at ss_hot_3v0 (at most 1)
     - the DAC line boost sink switched at its gate, not its drain (28)
   * - ``startup``
     - at ss_hot_3v0, ``startup`` 4.474 us (at most 4), ``ramp_end``
       10.35 mV (at most 10) and ``ready_after_5ma`` 39.5 mV (at most 36)
     - a plate buffer for the n2 damping network during the ramp and the
       driver degeneration at l=3.5 (29), after the span bench was mended
       (32)

11. Not run
===========

No crossing was run with mismatch, so the rows with samples
(``shifter_nologic_mismatch``, ``softstart_mismatch``, ``offset_trimmed``
and the other trim rows) were judged only at the locked corners. No bench
other than the seven above was run at the crossings, so the loop, load
step, supply rejection, trim and power-down rows are judged only at the
locked corners. The blocks outside the core are schematics in every run
of this document.
