# rimreg

rimreg is an output-capacitorless 1.8 V low-dropout regulator for the clean
analog rail of a burst-mode optical-link transceiver on SKY130. It runs from
3.0 to 3.6 V, holds -40 to 100 C, is powered down between bursts, and on
every enable trims the offset of its own error amplifier before it closes
the loop. The load is 200 pF of MIM capacitance on chip and up to 5 mA.

The error amplifier has three gain stages on g5v0d10v5 devices under nested
Miller compensation, with two local left-half-plane zeros in place of an
external capacitor: Cc0 returns vout into the split node of the
reference-side input device (cascode compensation), and Cc1 returns it into
the diode of the stage-2 current mirror (current-buffer compensation). In
calibration the inputs are tied to vref, the pass gate is held at vin, the
Miller capacitors are parked, and stages 1 and 2 form an open-loop
comparator. A successive-approximation FSM reads it through an auto-zeroed
translator and sets a 6-bit sign-magnitude current-steering DAC in the
stage-1 load, three clock cycles a bit (two equalise, one integrate).

```
 vref ──┬───────────────────────── soft-start ramp ──┐
        │ TG (cal)                                   │ TG (soft)
 vout ─ divider ─ div ─ TG ─ inp ─►┌─────────┐ n1 ┌─────────┐ n2 ┌────────┐ pg ┌──────┐
   ▲                               │ stage 1 ├───►│ stage 2 ├───►│ driver ├───►│ pass ├─► vout
   │                               └──▲───▲──┘    └───▲─────┘    └────────┘    └──────┘ 200 pF
   │                      split node ─┘   └─ trim DAC │ MA1 diode     hold ─┘
   ├──── Cc0 (parked in hold) ──────────────┘         │
   └──── Cc1 (parked in hold) ────────────────────────┘
   n2 ─► translator ─► FSM (clk, rst_n, en, cal_skip) ─► level shifters ─► control decode
```

## 1. Results at the three corners

The table gives, for every row of the sign-off, its worst figure over
typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C) and fast_hot (ff,
3.6 V, 100 C), where it occurred, its margin to the nearest limit, its
status and what was simulated: `extracted core` where the row's bench
holds the drawn core and simulated its extraction, `schematic` where only
hand-written netlists were simulated, `RTL` for the logic bench, `routed
netlist` for the FSM through the OpenROAD flow, `model` for the Verilog-A
model's own figures and `model and extracted core` for their comparison.
It was written by `python3 tools/results_table.py signoff/rimreg.toml
build/signoff/rimreg/report.json signoff/rimreg_core.toml
build/signoff/rimreg_core/report.json`. The figures come from the
`.ci/run` made on a clean clone of commit 3294fe9, whose two sign-off
runs ended SIGNOFF OPEN for rimreg (every failed item on the pending
list, its three planted faults caught) and SIGNOFF PASS for rimreg_core.
The commits after 3294fe9 change only documents, the pending list's
wording, comments of four decks and a device, two rows' descriptions and
the datasheet table's Conditions text. The `.ci/run` on a clean clone of
ef61ce5 gave the same figure in every row of this table. In the rimreg
run every bench that holds the core simulated its extraction; the tool
labels those rows `schematic` in its row text, and its notes list the blocks that were simulated from SPICE
(all but the core). Rows that fail are listed in `signoff/pending` with
their reasons; `threshold_gap` is out of reach after the three attempts
that its row names in doc/attempts/. The trim rows read the regulated
offset after the first enable from reset, a cold one (design failures,
item 34). `finite_gain` is met by 0.0029 mV only. The datasheet,
doc/datasheet.rst, gives the same figures by corner with their curves.

| Row | Worst figure, where (limit) | Margin | Status | Netlist |
|---|---|---|---|---|
| function_typical | 8.711 mV at typical (at least -20, at most 20) | 11.29 mV | pass | extracted core |
| function | 15.077 mV at slow_cold (at least -20, at most 20) | 4.923 mV | pass | extracted core |
| offset_trimmed | 0.5612859 mV at fast_hot sample 6 (at least -1.2, at most 1.2) | 0.6387 mV | pass | extracted core |
| output_accuracy | -3.357 mV at fast_hot sample 3 (at least -20, at most 20) | 16.64 mV | pass | extracted core |
| trim_span | 26.21054 mV at typical (at least 20) | 6.211 mV | pass | extracted core |
| phase_margin | 73.408 deg at fast_hot iload=0.0001 (at least 50) | 23.41 deg | pass | extracted core |
| undershoot | 67.622 mV at fast_hot (at most 250) | 182.4 mV | pass | extracted core |
| startup | 3.59548 us at slow_cold (at most 4) | 0.4045 us | pass | extracted core |
| psrr_dc | 61.59456 dB at fast_hot (at least 55) | 6.595 dB | pass | extracted core |
| psrr_100k | 30.87956 dB at fast_hot (at least 25) | 5.88 dB | pass | extracted core |
| quiescent | 77.07603 uA at typical (at most 80) | 2.924 uA | pass | extracted core |
| model_agreement | 12.6246 % at fast_hot (at most 20) | 7.375 % | pass | model and extracted core |
| trim_record | -0.725301 mV at slow_cold (at least -1.2, at most 1.2) | 0.4747 mV | pass | model |
| logic_bench | 0 at typical (at most 0) | 0 | pass | RTL |
| logic_reset | 0 at typical (at most 0) | 0 | pass | RTL |
| flow_violations | 0 at typical (at most 0) | 0 | pass | routed netlist |
| flow_setup | 6.5481 ns at typical (at least 0) | 6.548 ns | pass | routed netlist |
| flow_hold | 0.1591 ns at typical (at least 0) | 0.1591 ns | pass | routed netlist |
| release_peak | 1.818434 V at slow_cold (at most 1.85) | 0.03157 V | pass | extracted core |
| startup_peak | 1.814625 V at slow_cold (at most 1.85) | 0.03538 V | pass | extracted core |
| release_hot_peak | 1.815584 V at fast_hot iload=0 (at most 1.85) | 0.03442 V | pass | extracted core |
| release_hot_settled | 0.736 mV at fast_hot iload=0 (at least -20, at most 20) | 19.26 mV | pass | extracted core |
| enoff_vout | 0.44 mV at fast_hot clock_stops=0 (at most 10) | 9.56 mV | pass | extracted core |
| enoff_supply | 0.3414198 uA at fast_hot clock_stops=1 (at most 1) | 0.6586 uA | pass | extracted core |
| gap_peak | 1.819282 V at slow_cold (at most 1.85) | 0.03072 V | pass | extracted core |
| gap_output | 1.598 mV at slow_cold (at least -20, at most 20) | 18.4 mV | pass | extracted core |
| reenable_settle | 3.53748 us at slow_cold iload=0 off_time=2e-07 (at most 4) | 0.4625 us | pass | extracted core |
| reenable_ready_error | 21.401 mV at slow_cold iload=0 off_time=2e-07 (at least -36, at most 36) | 14.6 mV | pass | extracted core |
| reenable_ready_after | 21.81386 mV at slow_cold iload=0 off_time=5e-07 (at most 36) | 14.19 mV | pass | extracted core |
| reenable_peak | 1.822324 V at slow_cold iload=0 off_time=2e-07 (at most 1.85) | 0.02768 V | pass | extracted core |
| reenable_output | 0.701 mV at fast_hot iload=0 off_time=5e-07 (at least -20, at most 20) | 19.3 mV | pass | extracted core |
| phase_margin_noload | 54.0423 deg at fast_hot iload=0 (at least 45) | 9.042 deg | pass | extracted core |
| miller_cc1_margin | 66.2106 deg at fast_hot iload=0.005 (at least 45) | 21.21 deg | pass | extracted core |
| miller_cc0_margin | 50.1626 deg at typical iload=0 (at least 45) | 5.163 deg | pass | extracted core |
| dac_line_msb | 0.3899193 % at slow_cold (at most 1) | 0.6101 % | pass | extracted core |
| trim_reltol | 9.9e-06 mV at typical (at most 0.02) | 0.01999 mV | pass | extracted core |
| n2_headroom | 1.010741 V at slow_cold (at least 0.5) | 0.5107 V | pass | extracted core |
| ramp_end | 5.33 mV at slow_cold (at least -10, at most 10) | 4.67 mV | pass | extracted core |
| ready_error_5ma | 12.375 mV at slow_cold (at least -36, at most 36) | 23.62 mV | pass | extracted core |
| ready_after_5ma | 15.5284 mV at slow_cold (at most 36) | 20.47 mV | pass | extracted core |
| ready_error_light | 4.919 mV at typical (at least -36, at most 36) | 31.08 mV | pass | extracted core |
| ready_after_light | 4.919252 mV at typical (at most 36) | 31.08 mV | pass | extracted core |
| stage1_gain | 41.89037 dB at slow_cold (at least 38) | 3.89 dB | pass | extracted core |
| finite_gain | 0.09712474 mV at fast_hot sample 4 (at most 0.1) | 0.002875 mV | pass | extracted core |
| threshold_gap | -0.174055 mV at slow_cold sample 2 (at least -0.1, at most 0.1) | -0.07405 mV | fail | extracted core |
| clockstop_peak | 1.819251 V at slow_cold iload=0.0001 (at most 1.85) | 0.03075 V | pass | extracted core |
| clockstop_ready | 0 at typical iload=0.0001 (at most 0) | 0 | pass | extracted core |
| clockstop_soft | 0 at typical iload=0.0001 (at most 0) | 0 | pass | extracted core |
| clockstop_output | 2.273 mV at fast_hot iload=0.0001 (at least -20, at most 20) | 17.73 mV | pass | extracted core |
| shifter_delay | 3.439044 ns at slow_cold (at most 5) | 1.561 ns | pass | schematic |
| shifter_leakage | 0.1704246 nA at fast_hot (at most 0.3) | 0.1296 nA | pass | schematic |
| shifter_leakage_nologic | 0.1198555 nA at fast_hot (at most 0.3) | 0.1801 nA | pass | schematic |
| shifter_nologic | 0 at typical (at most 0) | 0 | pass | schematic |
| shifter_nologic_mismatch | 0 at typical sample 1 (at most 0) | 0 | pass | schematic |
| translator_step_up | 0.5 mV at typical (at most 1) | 0.5 mV | pass | schematic |
| translator_step_down | 1 mV at typical (at most 1) | 0 mV | pass | schematic |
| translator_gated | 6.43151 mV at slow_cold (at most 100) | 93.57 mV | pass | schematic |
| translator_disabled | 0.00193693 mV at fast_hot (at most 100) | 100 mV | pass | schematic |
| translator_supply_disabled | 1.21421 nA at fast_hot (at most 5) | 3.786 nA | pass | schematic |
| control_decode | 0 at typical (at most 0) | 0 | pass | schematic |
| control_deadtime_fb | 4.9 ns at fast_hot (at least 2) | 2.9 ns | pass | schematic |
| control_deadtime_ramp | 4.9 ns at fast_hot (at least 2) | 2.9 ns | pass | schematic |
| control_leakage | 0.716595 nA at fast_hot (at most 3) | 2.283 nA | pass | schematic |
| nologic_vout | 0.0001800152 mV at fast_hot (at most 50) | 50 mV | pass | extracted core |
| nologic_controls | 0 at typical (at most 0) | 0 | pass | extracted core |
| nologic_supply | 5.404586 nA at fast_hot (at most 1000) | 994.6 nA | pass | extracted core |
| softstart_error | 0.756 mV at fast_hot (at least -10, at most 10) | 9.244 mV | pass | schematic |
| softstart_error_temp | 1.668 mV at slow_cold temp=100 (at least -10, at most 10) | 8.332 mV | pass | schematic |
| softstart_mismatch | 5.382 mV at fast_hot sample 7 (at least -10, at most 10) | 4.618 mV | pass | schematic |
| softstart_settle | 371.2299 ns at slow_cold temp=100 (at most 450) | 78.77 ns | pass | schematic |
| softstart_overshoot | 2.506812 mV at fast_hot temp=100 (at most 5) | 2.493 mV | pass | schematic |
| softstart_drift | 0.094 mV at slow_cold (at least -2, at most 2) | 1.906 mV | pass | schematic |
| softstart_on | 2.922486 uA at slow_cold (at least 2, at most 4) | 0.9225 uA | pass | schematic |
| softstart_off | 1.692238 nA at slow_cold temp=100 (at most 3) | 1.308 nA | pass | schematic |
| softstart_hold | 0.02195306 mV at typical (at most 3) | 2.978 mV | pass | schematic |
| core_span | 26.21054 mV at typical (at least 20) | 6.211 mV | pass | extracted core |

trim_span and core_span are measured with the testbench's bias mirror,
which supplies more than the specification's 1 uA at fast_hot (1.25 uA
into ibias in a copy of bench span with a current meter, operating point
at fast_hot, commit 66fb83e). The
trim range grows with the bias current, so at 1 uA it is smaller than
these rows give (the datasheet, section 4). undershoot comes from the
block bench of the loop, with the same bias and the stage-2 auto-zero
node gz at its DC operating point. In the whole regulator after its
calibration, with 1 uA of bias, the undershoot at fast_hot is larger
than that row gives.

## 2. Set-up

The project needs these tools on the path: ngspice 45 with XSPICE, KLU,
OSDI and the Icarus cosimulation library, Icarus Verilog, Yosys, Magic,
OpenVAF, OpenROAD with KLayout, Python 3 with numpy, scipy, matplotlib and
pytest, and `signoff`, the project's sign-off command. The kit is sky130A
under `$PDK_ROOT`, and the stock OpenROAD flow scripts are under
`$FLOW_HOME`. `.ci/run` installs the Python packages from PyPI.

```
make sim         # the whole regulator, calibration included, at typical
make check       # FSM benches and the Python tests
make layout      # the core's GDS, build/layout/rimreg_core.gds
make layout-png  # doc/rimreg_core_layout.png from that GDS
make crossings   # each block's shortest bench at the crossing corners, outside CI
make plots       # the datasheet's curves in doc/plots/ at the three corners
make plots-trim  # doc/plots/trim.png, the offset over the 36 mismatch trim runs
make flow        # the calibration FSM through the stock OpenROAD flow, build/flow
```

`signoff run signoff/rimreg.toml` and `signoff run signoff/rimreg_core.toml`
are the sign-off, after `make layout`; `.ci/run` makes both. The last line
of each is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF
OPEN` means every item that failed is listed in `signoff/pending`.

## 3. Layout of the repository

The table lists the folders.

| Folder | Contents |
|---|---|
| netlist/ | one block a file; rimreg_analog and rimreg are the levels above; rimreg_dac.py writes the DAC |
| layout/ | the core's Magic script and the PNG renderer |
| tools/ | results_table.py and crossings_table.py, which write the tables of results and of the crossing runs, and plots.py, which draws the datasheet's curves |
| crossings/ | the crossing corners and the configurations that add them to the sign-off's |
| rtl/, tb/ | calibration FSM, its cosimulation wrapper and its benches |
| model/ | Verilog-A model of the loop, offset and trim, its characterisation decks, fitting and the trim record |
| flow/ | the FSM's configuration and constraints for the stock OpenROAD flow, its script and report reader |
| bench/ | ngspice decks of the regulator, block benches, loop-gain tool |
| signoff/ | configuration, the locked limits, pending items |
| tests/ | pytest of the measurement code, test cases, planted faults |
| doc/ | datasheet, design review, design failures, crossing runs, the core layout PNG, the datasheet's curves in plots/, and in attempts/ the records of the three attempts on a row out of reach |

## 4. CPU time

The `.ci/run` on a clean clone of commit 3294fe9 took 51.5 min of wall
time and 375 min of CPU (371 user, 3.4 system) on 8 cores, with no other
run on the machine. Spread over 2 cores the same CPU time would take
about 188 min, over the aim of 120 min; the run was not made on 2 cores.
The sign-off's spec check took 2753 s of it, and the planted faults of
rimreg 242 s. Of the spec check's CPU time the 36 trim runs took 199 min
(331 s each) and the 12 re-enable runs 43 min (213 s each). The faults
ran the same benches as in the run of f608738, changed only by the
discharge device, and took 78 s there, when the whole run took 22.0 min
and 162 CPU minutes. This machine therefore ran about two to three times
slower than that one, for a cause that was not traced. The `.ci/run` of
ef61ce5 took 50.3 min of wall time and 365 min of CPU (361 user, 3.1
system) on the same 8 cores, with a spec check of 2640 s and faults of
273 s. The model bench runs in about 1 min a corner on the faster
machine, and the OpenROAD flow in about 2 min.
