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
commit f27d6d4, whose circuit is that of 5aa7510. Later commits change
only this document, the table tool and the form of the target's recipe.
For each bench the target runs

::

    signoff sim crossings/rimreg_crossings.toml BENCH --corner CORNERS \
        --samples 0 -j 2 --out build/crossings/BENCH

with the corner lists of the Makefile, and the core's span through
``crossings/rimreg_core_crossings.toml``. The printout of each bench is
kept in ``build/crossings/BENCH.txt`` and every run's deck and log under
``build/crossings/BENCH/spec``. ``--samples 0`` leaves out the rows with
mismatch samples, so each bench runs once a corner with no mismatch. The
benches ``startup`` and ``core_span`` hold the core on its extracted
netlist, and the four block benches hold schematics only. The target is not
part of CI, and the run took 56 min of wall time on 2 cores.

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

.. list-table::
   :header-rows: 1

   * - Bench
     - Corners
     - Rows missed
   * - ``shifter``
     - 12
     - ``shifter_leakage`` (0.386 nA) and ``shifter_leakage_nologic``
       (0.328 nA) at sf_hot_3v3, at most 0.3 nA
   * - ``translator``
     - 12
     - ``translator_step_up`` at five corners (worst 20 mV at
       sf_cold_3v3) and ``translator_step_down`` at four (worst 10 mV at
       fs_cold_3v3), at most 1 mV
   * - ``control``
     - 12
     - none
   * - ``softstart``
     - 12, each at both temperature ends
     - none
   * - ``core_span``
     - 12
     - none (least 21.6 mV at ss_cold_3v0_rclow, at least 20 mV)
   * - ``startup``
     - 16
     - ``dac_line_msb`` at ss_cold_3v0_rclow (2.65 %), ss_room_3v0
       (2.12 %) and ss_hot_3v0 (1.42 %), at most 1 %, and at ss_hot_3v0
       also ``startup`` (4.474 us, at most 4), ``ramp_end`` (10.35 mV,
       -10 to 10) and ``ready_after_5ma`` (39.5 mV, at most 36)

4. Level shifter
================

The shifter bench (``bench/blocks/shifter.sp``) gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``shifter_delay`` (ns), at most 5
     - ``shifter_leakage`` (nA), at most 0.3
     - ``shifter_leakage_nologic`` (nA), at most 0.3
     - ``shifter_nologic``, at most 0
     - Rows missed
   * - ss_cold_3v6
     - 3.250
     - 0.040
     - 0.032
     - 0
     - none
   * - ff_hot_3v0
     - 2.376
     - 0.219
     - 0.179
     - 0
     - none
   * - tt_cold_3v3
     - 2.271
     - 0.040
     - 0.030
     - 0
     - none
   * - tt_hot_3v3
     - 2.743
     - 0.136
     - 0.111
     - 0
     - none
   * - ss_hot_3v0
     - 3.689
     - 0.084
     - 0.069
     - 0
     - none
   * - ff_cold_3v6
     - 1.751
     - 0.040
     - 0.032
     - 0
     - none
   * - sf_cold_3v3
     - 2.386
     - 0.042
     - 0.030
     - 0
     - none
   * - sf_hot_3v3
     - 2.780
     - 0.386
     - 0.328
     - 0
     - ``shifter_leakage``, ``shifter_leakage_nologic``
   * - fs_cold_3v3
     - 2.236
     - 0.037
     - 0.030
     - 0
     - none
   * - fs_hot_3v3
     - 2.759
     - 0.106
     - 0.072
     - 0
     - none
   * - ff_hot_3v6_rchigh
     - 2.170
     - 0.247
     - 0.195
     - 0
     - none
   * - ss_cold_3v0_rclow
     - 3.284
     - 0.034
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
     - 6.072
     - 0.002
     - 0.416
     - none
   * - ff_hot_3v0
     - 0.500
     - 0.500
     - 0.170
     - 0.001
     - 1.416
     - none
   * - tt_cold_3v3
     - 3.000
     - 0.500
     - 0.019
     - 0.001
     - 0.521
     - ``translator_step_up``
   * - tt_hot_3v3
     - 0.500
     - 4.000
     - 0.445
     - 0.002
     - 1.075
     - ``translator_step_down``
   * - ss_hot_3v0
     - 0.500
     - 5.000
     - 9.688
     - 0.004
     - 0.976
     - ``translator_step_down``
   * - ff_cold_3v6
     - 7.000
     - 0.500
     - 0.023
     - 0.001
     - 0.538
     - ``translator_step_up``
   * - sf_cold_3v3
     - 20.00
     - 0.500
     - 0.170
     - 0.001
     - 0.525
     - ``translator_step_up``
   * - sf_hot_3v3
     - 7.000
     - 0.500
     - 0.214
     - 0.002
     - 2.017
     - ``translator_step_up``
   * - fs_cold_3v3
     - 0.500
     - 10.00
     - 0.197
     - 0.001
     - 0.428
     - ``translator_step_down``
   * - fs_hot_3v3
     - 0.500
     - 7.000
     - 1.044
     - 0.002
     - 0.835
     - ``translator_step_down``
   * - ff_hot_3v6_rchigh
     - 0.500
     - 0.500
     - 0.164
     - 0.001
     - 1.417
     - none
   * - ss_cold_3v0_rclow
     - 4.000
     - 0.500
     - 5.710
     - 0.002
     - 0.494
     - ``translator_step_up``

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
     - 0.665
     - 335.6
     - 0.000
     - 0.046
     - 2.977
     - 0.876
     - 0.025
     - none
   * - ff_hot_3v0
     - 0.822
     - 299.7
     - 2.771
     - -0.133
     - 2.763
     - 1.561
     - 0.017
     - none
   * - tt_cold_3v3
     - 0.485
     - 319.5
     - 0.002
     - -0.002
     - 2.846
     - 0.899
     - 0.024
     - none
   * - tt_hot_3v3
     - 1.215
     - 321.7
     - 1.543
     - -0.280
     - 2.863
     - 1.519
     - 0.023
     - none
   * - ss_hot_3v0
     - 1.778
     - 373.2
     - 0.666
     - -0.643
     - 2.820
     - 1.696
     - 0.031
     - none
   * - ff_cold_3v6
     - 0.353
     - 267.1
     - 0.181
     - -0.001
     - 3.000
     - 0.809
     - 0.034
     - none
   * - sf_cold_3v3
     - 0.252
     - 330.0
     - 0.000
     - 0.002
     - 2.774
     - 0.958
     - 0.026
     - none
   * - sf_hot_3v3
     - 0.982
     - 328.7
     - 1.282
     - -0.326
     - 2.822
     - 1.620
     - 0.030
     - none
   * - fs_cold_3v3
     - 0.740
     - 307.6
     - 0.032
     - -0.007
     - 2.911
     - 0.838
     - 0.023
     - none
   * - fs_hot_3v3
     - 1.436
     - 313.6
     - 1.745
     - -0.226
     - 2.905
     - 1.423
     - 0.028
     - none
   * - ff_hot_3v6_rchigh
     - 0.812
     - 319.9
     - 0.070
     - -0.047
     - 3.128
     - 1.388
     - 0.016
     - none
   * - ss_cold_3v0_rclow
     - 0.644
     - 307.9
     - 0.693
     - -0.021
     - 2.727
     - 0.997
     - 0.020
     - none

The closest approach to a limit is in the runs at the other temperature
end: ``softstart_overshoot`` reaches 4.53 mV (at most 5) at
ss_cold_3v0_rclow run at 100 C.

8. Trim span of the core
========================

The span bench of the drawn core (``bench/core_span.sp``, row ``core_span``
of ``signoff/rimreg_core.toml``) gives these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``core_span`` (mV), at least 20
     - Rows missed
   * - ss_cold_3v6
     - 30.68
     - none
   * - ff_hot_3v0
     - 22.11
     - none
   * - tt_cold_3v3
     - 26.19
     - none
   * - tt_hot_3v3
     - 26.38
     - none
   * - ss_hot_3v0
     - 28.09
     - none
   * - ff_cold_3v6
     - 25.90
     - none
   * - sf_cold_3v3
     - 25.58
     - none
   * - sf_hot_3v3
     - 26.14
     - none
   * - fs_cold_3v3
     - 26.85
     - none
   * - fs_hot_3v3
     - 26.64
     - none
   * - ff_hot_3v6_rchigh
     - 34.10
     - none
   * - ss_cold_3v0_rclow
     - 21.62
     - none

The span follows the passives more than the transistors. With res and cap
low it falls to 21.6 mV at ss_cold_3v0_rclow and 22.1 mV at ff_hot_3v0,
1.6 and 2.1 mV above the row, and with them high it is 28.1 to 34.1 mV.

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
     - 3.416
     - 1.816
     - 0.339
     - 1.514
     - 4.246
     - 16.30
     - 16.41
     - none
   * - ff_hot_3v0
     - 3.359
     - 1.832
     - 0.838
     - 1.175
     - 3.159
     - 33.22
     - 33.22
     - none
   * - tt_cold_3v3
     - 3.301
     - 1.815
     - 0.519
     - 1.332
     - 1.660
     - 14.11
     - 14.11
     - none
   * - tt_hot_3v3
     - 3.492
     - 1.831
     - 0.709
     - 1.353
     - 6.107
     - 26.29
     - 32.78
     - none
   * - ss_hot_3v0
     - 4.474
     - 1.838
     - 1.416
     - 0.738
     - 10.35
     - -29.42
     - 39.49
     - ``startup``, ``dac_line_msb``, ``ramp_end``, ``ready_after_5ma``
   * - ff_cold_3v6
     - 3.118
     - 1.804
     - 0.096
     - 1.887
     - -0.669
     - 1.956
     - 1.956
     - none
   * - sf_cold_3v3
     - 3.318
     - 1.812
     - 0.776
     - 1.424
     - 1.617
     - 11.89
     - 11.89
     - none
   * - sf_hot_3v3
     - 3.462
     - 1.829
     - 0.691
     - 1.443
     - 4.729
     - 25.86
     - 30.00
     - none
   * - fs_cold_3v3
     - 3.300
     - 1.819
     - 0.378
     - 1.240
     - 2.054
     - 17.19
     - 17.19
     - none
   * - fs_hot_3v3
     - 3.532
     - 1.834
     - 0.713
     - 1.262
     - 7.776
     - 24.84
     - 35.91
     - none
   * - ff_hot_3v6_rchigh
     - 3.459
     - 1.827
     - 0.326
     - 1.699
     - 4.253
     - 23.87
     - 27.64
     - none
   * - ss_cold_3v0_rclow
     - 3.324
     - 1.818
     - 2.650
     - 1.015
     - 2.703
     - 17.94
     - 17.94
     - ``dac_line_msb``
   * - ss_room_3v0
     - 3.613
     - 1.826
     - 2.117
     - 0.753
     - 7.248
     - 3.747
     - 28.17
     - ``dac_line_msb``
   * - ff_room_3v6
     - 3.189
     - 1.814
     - 0.203
     - 1.911
     - -0.020
     - 11.79
     - 11.79
     - none
   * - sf_room_3v3
     - 3.392
     - 1.823
     - 0.789
     - 1.437
     - 3.316
     - 23.72
     - 23.98
     - none
   * - fs_room_3v3
     - 3.410
     - 1.821
     - 0.538
     - 1.255
     - 4.086
     - 22.39
     - 22.63
     - none

Two rows come close at corners where they are met: ``ready_error_5ma`` is
33.22 mV at ff_hot_3v0 and ``ready_after_5ma`` 35.91 mV at fs_hot_3v3,
against 36 mV.

The design review asks for the DAC line error at the MSB trial at -40, 27
and 100 C at each process corner. The table below gives
``dac_line_msb`` (%, at most 1) in that arrangement, with every corner
of this run that falls in a cell. The three cells of the locked corners
hold no run of their own here. Of those, the README's table (the sign-off
run of commit 41b35ed) gives 2.65 % at slow_cold as the worst of the three.

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C
     - 27 C
     - 100 C
   * - tt
     - 0.519 (tt_cold_3v3)
     - typical, locked, not run
     - 0.709 (tt_hot_3v3)
   * - ss
     - 0.339 (ss_cold_3v6); 2.650 (ss_cold_3v0_rclow); slow_cold, locked,
       not run
     - 2.117 (ss_room_3v0)
     - 1.416 (ss_hot_3v0)
   * - ff
     - 0.096 (ff_cold_3v6)
     - 0.203 (ff_room_3v6)
     - 0.838 (ff_hot_3v0); 0.326 (ff_hot_3v6_rchigh); fast_hot, locked, not
       run
   * - sf
     - 0.776 (sf_cold_3v3)
     - 0.789 (sf_room_3v3)
     - 0.691 (sf_hot_3v3)
   * - fs
     - 0.378 (fs_cold_3v3)
     - 0.538 (fs_room_3v3)
     - 0.713 (fs_hot_3v3)

Every ss corner at 3.0 V misses the row, at all three temperatures, while
ss at 3.6 V and -40 C gives 0.34 %. No other process misses it.

10. Failures
============

Every row missed at a crossing is listed below with its figure and what
the waveforms or operating points show. No block was changed for them.

10.1 Shifter supply current at sf_hot_3v3
-----------------------------------------

``shifter_leakage`` is 0.386 nA and ``shifter_leakage_nologic`` 0.328 nA
at sf_hot_3v3, against 0.3 nA for both. At fast_hot the README's sign-off
run gives 0.247 and 0.195 nA. An operating point of the shifter at sf,
3.3 V and 100 C, with vlogic up and in low, shows the current spread over
the off devices of the latch and the outputs: 116 pA in the latch pull-down
``xpd1``, 86 pA in the output NMOS ``xobn``, about 50 pA in each device of
the vlogic detector's inverter and 44 pA in the keeper ``xkp1``. At ff,
3.3 V and 100 C the same NMOS devices carry about half as much (59 pA in
``xpd1``, 41 pA in ``xobn``), so in this kit the off current of the 5 V
NMOS at 100 C is higher at sf than at ff, and the locked fast_hot corner
is not the worst case for this row.

10.2 Translator decisions on small steps
----------------------------------------

``translator_step_up`` and ``translator_step_down`` (at most 1 mV each)
are missed at nine of the twelve corners, worst at sf_cold_3v3 (20 mV
up) and fs_cold_3v3 (10 mV down). Only ss_cold_3v6, ff_hot_3v0 and
ff_hot_3v6_rchigh meet both. The bench deck was rerun at level 1.0 V to
read the first five decisions (steps of 0, 0.5, -0.5, 1 and -1 mV). The
table below gives the jump of in1 when the auto-zero switch ``xzero1``
opens, the movement of out1 up to the sample and the decisions, the
first line being tt at 27 C for comparison.

.. list-table::
   :header-rows: 1

   * - Corner
     - in1 jump at opening (mV)
     - out1 from opening to sample (mV)
     - dec
   * - tt, 27 C
     - 0.03 to 0.07
     - -5.5 to 2.6
     - follows the step from 1 mV
   * - tt_cold_3v3
     - -0.23
     - 0.1 to 9.1
     - low for all five
   * - tt_hot_3v3
     - 0.28 to 0.32
     - -9.3 to -2.5
     - high for all five
   * - sf_cold_3v3
     - -1.04
     - 23 to 34
     - low for all five
   * - fs_cold_3v3
     - 0.89 to 0.92
     - -26 to -17
     - high for all five

The charge that ``xzero1`` leaves on in1 is balanced by the slow fall of
eq_sw (``xeq2n``, L of 1.5 um) against the dummies, and that length was
set on the zero-step decision at the three locked corners only. The
balance moves with temperature and with the skew between NMOS and PMOS,
which the locked corners never separate, so at the crossings every small
decision leans to one side by more than the 1 mV of the rows. Its effect
on the trimmed offset of the regulator was not simulated at these corners.
For scale, one LSB of the trim moves n2 by about 20 to 25 mV in a 100 ns
decision at fast_hot and by 90 to 190 mV at slow_cold (bench ``trim``,
decisions of the search), so a lean of 10 to 20 mV can cost up to about
one LSB at the crossings.

10.3 DAC line at the MSB trial, ss at 3.0 V
-------------------------------------------

``dac_line_msb`` is 2.65 % at ss_cold_3v0_rclow, 2.12 % at ss_room_3v0 and
1.42 % at ss_hot_3v0, against at most 1 %. The unit current at the MSB
trial is low in each case (90.7 nA against 93.2 nA at ss_cold_3v0_rclow).
The deck was rerun at ss_cold_3v0_rclow with vin, the DAC line and the
probe current written out. The line falls from 2.78 V at en. The
source-gate voltage of the units comes within 10 mV of its final 1.267 V
at 1.56 us, within 2 mV at 1.70 us and within 1 mV at 1.76 us, just after
the MSB trial (1.65 to 1.75 us), over which it is 2.2 mV short on average.
The bench's ``dac_line_error_mv`` (5.1 mV there) also holds the 2.8 mV
drop of vin across the bench's 0.5 ohm supply at 5 mA, which the line
follows, so it reads 2.8 to 3.7 mV even where the row is met. At ss, -40 C
and 3.6 V the bench reads 3.07 mV, about 0.3 mV once the drop of vin is
taken off (0.34 %). Why the last millivolts settle more slowly at 3.0 V
was not split further. The DAC boost is being reworked, so these figures
are expected to move.

10.4 Start-up at ss_hot_3v0
---------------------------

At ss_hot_3v0 the start-up misses three more rows: ``startup`` is 4.474 us
(at most 4), ``ramp_end`` 10.35 mV (-10 to 10) and ``ready_after_5ma``
39.5 mV (at most 36). ``startup_peak`` is met with 1.838 V. The deck was
rerun at that corner with vout, the ramp, vref, soft, ready and n2
written out, and the waveforms read as follows.

- The soft start runs from 3.05 to 3.65 us. The ramp reaches vref at
  3.47 us and overshoots it by up to 28 mV at 3.53 us, with vout at
  0.75 V, and it is 9.9 mV above vref at the hand-over. In the soft-start
  block bench at the same corner, where the input device is held
  balanced, the overshoot is 0.67 mV.
- vout lags the ramp. It is 1.09 V at the hand-over, and its rise then
  slows from 1.7 V/us to 0.26 V/us by 4.25 us, when ready rises with vout
  at 1.77 V, 29 mV under its final value. n2 meanwhile stays between 2.23
  and 2.28 V (2.26 V in regulation), so the loop is settling, not
  slewing.
- vout passes 1.8 V near 4.35 us, peaks at 1.838 V at 4.77 us, 38 mV
  above its final value, and then decays with a time constant of about
  0.5 us (17.7 mV at 5.5 us, 2.6 mV at 6.5 us). It stays within 2 % from
  4.97 us.

The loop bench at ss_hot_3v0 and 5 mA (``signoff sim
crossings/rimreg_crossings.toml loop --corner ss_hot_3v0 --at iload=5e-3
--samples 0 -j 2``, extracted core) gives 76.5 degrees of phase margin at
a 334 kHz crossover, with 70.8 and 69.5 degrees in the Cc1 and Cc0 loops.
The decay after the peak matches that crossover, so the small-signal loop
is well damped and the overshoot is not ringing. Nothing changes in the
circuit at the ready edge (the FSM only raises ready in RUN), so the
overshoot belongs to the response to the hand-over at 3.65 us. Its slow
second part was not traced further.

At ss_room_3v0 the same figures are 3.61 us, 7.25 mV and 28.2 mV, so at
ss and 3.0 V they grow with temperature. The README's sign-off run gives
3.51 us at slow_cold. The compensation of the core is being changed,
so these figures are expected to move.


11. Not run
===========

No crossing was run with mismatch, so the rows with samples
(``shifter_nologic_mismatch``, ``softstart_mismatch``, ``offset_trimmed``
and the other trim rows) were judged only at the locked corners. No bench
other than the six above was run at the crossings, apart from the loop
bench at ss_hot_3v0 and 5 mA of section 10.4, and no block was changed
for the failures of section 10. The reruns of that section (translator,
start-up at ss_cold_3v0_rclow and at ss_hot_3v0) copied the decks of
this run and changed only their control sections, and the shifter's
operating points came from a small deck of their own on the same
netlist. None of them is part of ``make crossings``.
