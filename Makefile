PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/talus.toml

.PHONY: all deps tables sim test unit signoff pending bench plots clean

all: sim

deps:
	@command -v ngspice >/dev/null || { echo "ngspice is not installed" >&2; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not installed" >&2; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "ihp-sg13g2 is not under PDK_ROOT" >&2; exit 1; }
	$(PYTHON) -m pip install -q -r requirements.txt

tables: deps
	$(PYTHON) sizing/gmid_sweep.py

# channel at typical, output and reading against temperature
sim: deps
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

unit: deps
	$(PYTHON) -m pytest -q tests

signoff: deps
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff pending

# one bench at one corner: make bench BENCH=loop CORNER=slow_cold
BENCH ?= channel
CORNER ?= tt
bench: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# doc/channel_tt.png from the settle bench at tt, which this target runs first
plots: deps
	$(PYTHON) -m pip install -q matplotlib
	$(SIGNOFF) sim $(CONFIG) settle --corner tt
	PYTHONPATH=. $(PYTHON) scripts/plot_waves.py build/signoff/talus.sim.settle/spec/settle/tt doc/channel_tt.png

clean:
	rm -rf build
