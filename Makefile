PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/talus.toml
CORE_CONFIG = signoff/filter_core.toml
PTAT_CONFIG = signoff/ptat_core.toml
TEMPS = 0,17.5,35,52.5,70
# a channel transient takes 145 s alone and 167 s with four side by side, so signoff gets six cores of eight
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 6 ] && n=6; echo $$n)

.PHONY: all deps tables sim test unit gds extract rtl rules signoff pending bench conv crossings plots layout-plot datasheet clean

all: sim

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is not installed" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed" >&2; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "ihp-sg13g2 is not under PDK_ROOT" >&2; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt

tables: deps
	$(PYTHON) sizing/gmid_sweep.py

# channel at typical, one 20-cycle transient for each temperature, side by side
sim: deps extract
	$(SIGNOFF) sim $(CONFIG) channel_point --corner tt --at temp=$(TEMPS) -j 5

unit: deps
	$(PYTHON) -m pytest -q tests

# layouts of both drawn cores, never committed
gds: deps
	$(PYTHON) layout/filter_core.py build/gds/filter_core.gds
	$(PYTHON) layout/ptat_core.py build/gds/ptat_core.gds

# Magic's netlists of the drawn cores, their parallel fingers merged for the benches
extract: gds
	$(SIGNOFF) extract $(CORE_CONFIG) filter_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/filter_core.spice build/merged/filter_core.spice
	$(SIGNOFF) extract -D merged= $(PTAT_CONFIG) ptat_core
	$(PYTHON) scripts/merge_fingers.py build/extracted/ptat_core.spice build/merged/ptat_core.spice --npn vbe2=xq2 --no-self-heating

# the converter's logic, compiled for d_cosim
rtl:
	@command -v iverilog >/dev/null || { echo "iverilog is not installed" >&2; exit 1; }
	mkdir -p build/rtl
	iverilog -g2012 -s conv_logic_cosim -o build/rtl/conv_logic.vvp rtl/conv_logic_cosim.sv rtl/conv_logic.sv

# the project's own LU.b and wide-metal spacing checks on both drawn cores, and the PTAT core's matching
rules: gds
	$(PYTHON) scripts/check_lub.py build/gds/filter_core.gds
	$(PYTHON) scripts/check_wide_spacing.py build/gds/filter_core.gds
	$(PYTHON) scripts/check_lub.py build/gds/ptat_core.gds
	$(PYTHON) scripts/check_wide_spacing.py build/gds/ptat_core.gds
	$(PYTHON) scripts/check_matching.py build/gds/ptat_core.gds

# the two drawn cores' configurations run beside the channel's on two cores each, their reports printed after it
signoff: extract rtl
	mkdir -p build/logs
	$(SIGNOFF) run -j 2 $(CORE_CONFIG) > build/logs/filter_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run -j 2 $(PTAT_CONFIG) > build/logs/ptat_core.log 2>&1 & ptat=$$!; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG); talus=$$?; \
	wait $$core; core=$$?; wait $$ptat; ptat=$$?; \
	cat build/logs/filter_core.log build/logs/ptat_core.log; \
	test $$talus -eq 0 -a $$core -eq 0 -a $$ptat -eq 0

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit rules signoff pending

# one conversion of the converter alone at tt, at each end of the channel's range
conv: extract rtl
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --at point=0,70 -j 2

# one bench at one corner: make bench BENCH=loop CORNER=slow_cold
BENCH ?= channel
CORNER ?= tt
bench: extract rtl
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the shortest bench of each block and one channel transient at the corner crossings (doc/crossings.rst)
CROSSINGS = ss_cold_high,ff_hot_low,ss_passives_bcs,ff_passives_wcs,slow_cold
crossings: extract
	$(PYTHON) scripts/crossings_config.py
	$(SIGNOFF) sim build/crossings/crossings.toml core loop phases noise channel_point --corner $(CROSSINGS) -j $(JOBS)

# doc/channel_tt.png from the settle bench at tt, which this target runs first
plots: extract
	$(PYTHON) -m pip install -q matplotlib
	$(SIGNOFF) sim $(CONFIG) settle --corner tt
	PYTHONPATH=. $(PYTHON) scripts/plot_waves.py build/signoff/talus.sim.settle/spec/settle/tt doc/channel_tt.png

# doc/filter_core_layout.png and doc/ptat_core_layout.png from the layouts that gds writes
layout-plot: gds
	$(PYTHON) scripts/layout_png.py build/gds/filter_core.gds doc/filter_core_layout.png
	$(PYTHON) scripts/layout_png.py build/gds/ptat_core.gds doc/ptat_core_layout.png

# doc/datasheet_*.png, datasheet_table.rst and datasheet_model.rst from the runs that make signoff left in build/signoff
DATASHEET_RUN ?= the signoff run in build/signoff
datasheet:
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/datasheet.py build/signoff/talus build/signoff/filter_core --run "$(DATASHEET_RUN)"

clean:
	rm -rf build
