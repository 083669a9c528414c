# ------------------------------------------------------------------------
# Makefile    build, simulate and check rimreg
# ------------------------------------------------------------------------

PYTHON ?= python3
CONFIG := signoff/rimreg.toml

.PHONY: all rtl sim check logic test signoff pending clean layout layout-png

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

clean:
	rm -rf build
