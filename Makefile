# ------------------------------------------------------------------------
# Makefile    build, simulate and check rimreg
# ------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/rimreg.toml

.PHONY: all rtl sim check logic test signoff pending clean layout layout-png \
        crossings crossings-blocks crossings-startup plots plots-trim flow

all: rtl

# ---- logic for the cosimulation ----
rtl: build/rtl/rimreg_fsm.vvp

build/rtl/rimreg_fsm.vvp: rtl/rimreg_fsm.sv rtl/rimreg_fsm_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ -s rimreg_fsm_cosim $^

# ---- core layout ----
PYTHON_EXE ?= python3
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/rimreg_core.gds

build/layout/rimreg_core.gds: layout/rimreg_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/rimreg_core.tcl > magic.log 2>&1
	@grep -E "CLASH|NOT TIED|NO LABEL|^Error" build/layout/magic.log && exit 1 || true
	test -s $@

layout-png: layout
	$(PYTHON_EXE) layout/render_png.py build/layout/rimreg_core.gds doc/rimreg_core_layout.png

# ---- calibration FSM through the stock ORFS flow ----
flow:
	bash flow/run.sh

# ---- whole regulator at typical ----
sim: rtl
	signoff sim $(CONFIG) function --corner typical

# ---- tests ----
check: rtl logic test

logic:
	bash tb/logic.sh

test:
	$(PYTHON) -m pytest -q tests

# ---- sign-off ----
signoff: rtl
	signoff run $(CONFIG)

pending:
	cat signoff/pending

# ---- crossing corners, outside CI ----
CROSSING_CONFIG      := crossings/rimreg_crossings.toml
CROSSING_CORE_CONFIG := crossings/rimreg_core_crossings.toml
CROSSINGS_OUT        ?= build/crossings

SUPPLY_CORNERS   := ss_cold_3v6,ff_hot_3v0
PROCESS_CORNERS  := tt_cold_3v3,tt_hot_3v3,ss_hot_3v0,ff_cold_3v6,sf_cold_3v3,sf_hot_3v3,fs_cold_3v3,fs_hot_3v3
PASSIVE_CORNERS  := ff_hot_3v6_rchigh,ss_cold_3v0_rclow
ROOM_CORNERS     := ss_room_3v0,ff_room_3v6,sf_room_3v3,fs_room_3v3
CROSSING_CORNERS := $(SUPPLY_CORNERS),$(PROCESS_CORNERS),$(PASSIVE_CORNERS)
STARTUP_CORNERS  := $(CROSSING_CORNERS),$(ROOM_CORNERS)

# A bench whose row misses still prints its figures, and the status is that
# of tail, so a failure does not stop the benches after it.
CROSSING_SIM = signoff sim $(1) $(2) --corner $(3) --samples 0 -j 2 --out $(CROSSINGS_OUT)/$(2) \
               > $(CROSSINGS_OUT)/$(2).txt 2>&1; tail -n 40 $(CROSSINGS_OUT)/$(2).txt

crossings: crossings-blocks crossings-startup

crossings-blocks: rtl layout
	mkdir -p $(CROSSINGS_OUT)
	$(call CROSSING_SIM,$(CROSSING_CONFIG),shifter,$(CROSSING_CORNERS))
	$(call CROSSING_SIM,$(CROSSING_CONFIG),shifter_off,$(CROSSING_CORNERS))
	$(call CROSSING_SIM,$(CROSSING_CONFIG),translator,$(CROSSING_CORNERS))
	$(call CROSSING_SIM,$(CROSSING_CONFIG),control,$(CROSSING_CORNERS))
	$(call CROSSING_SIM,$(CROSSING_CONFIG),softstart,$(CROSSING_CORNERS))
	$(call CROSSING_SIM,$(CROSSING_CORE_CONFIG),core_span,$(CROSSING_CORNERS))

crossings-startup: rtl layout
	mkdir -p $(CROSSINGS_OUT)
	$(call CROSSING_SIM,$(CROSSING_CONFIG),startup,$(STARTUP_CORNERS))

# ---- datasheet plots in doc/plots, outside CI ----
# Both targets need matplotlib (python3 -m pip install matplotlib). On 2
# cores, plots makes the short benches' curves in about 5 minutes, and
# plots-trim the offsets of the 36 mismatch runs of bench trim in about 46.
PLOTS_OUT    ?= build/plots
PLOT_CORNERS := typical,slow_cold,fast_hot
PLOT_LOADS   := iload=1e-4,5e-3

# signoff exits non-zero when a row misses its limit, which does not spoil
# a curve. tools/plots.py judges the runs instead, and refuses a run that
# signoff took no figures from and a waveform that is missing or garbled.
PLOT_SIM = signoff sim $(CONFIG) $(1) --corner $(PLOT_CORNERS) $(2) -j 2 --out $(PLOTS_OUT)/$(1) \
           > $(PLOTS_OUT)/$(1).txt 2>&1; tail -n 20 $(PLOTS_OUT)/$(1).txt

plots: rtl layout layout-png
	mkdir -p $(PLOTS_OUT)
	$(call PLOT_SIM,loadstep,--samples 0)
	$(call PLOT_SIM,startup,--samples 0)
	$(call PLOT_SIM,loop,--samples 0 --at $(PLOT_LOADS))
	$(call PLOT_SIM,psrr,--samples 0)
	$(call PLOT_SIM,model,--samples 0)
	$(PYTHON) tools/plots.py $(PLOTS_OUT) doc/plots loadstep startup loop psrr model

plots-trim: rtl layout
	mkdir -p $(PLOTS_OUT)
	$(call PLOT_SIM,trim,--samples 12)
	$(PYTHON) tools/plots.py $(PLOTS_OUT) doc/plots trim

clean:
	rm -rf build
