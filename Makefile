# Korwa build, simulation and test targets

PYTHON ?= python3
# the Python that has the klayout module (the machine's PYTHON_EXE where it is set)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/korwa.toml
CORNER ?= typical
BENCH ?= harmonics

.PHONY: all build sim bench wakeup test trim signoff layout layout-png check clean

all: build

build: build/wake_sequencer.vvp

build/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# one run at typical, 78.5 GHz and 0 dBm: spectrum, DC power and build/sim/output.png
sim:
	$(PYTHON) tools/sim.py

# one bench at one corner through signoff, while designing
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

wakeup: build
	signoff sim $(CONFIG) wakeup --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

trim: build
	$(PYTHON) tools/trim_search.py | tee build/trim_search.txt

signoff: build
	signoff run $(CONFIG)

# the drawn stacked doubler core, and its picture for the datasheet
layout: build/gds/stack_core.gds

build/gds/stack_core.gds: layout/stack_core.py
	mkdir -p build/gds
	$(KLAYOUT_PYTHON) layout/stack_core.py $@

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_core.py build/gds/stack_core.gds doc/stack_core.png

# everything CI runs: build, unit tests, the drawn core, then every sign-off configuration
check: build test layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
