# Korwa build, simulation and test targets

PYTHON ?= python3
# the Python that has the klayout module (the machine's PYTHON_EXE where it is set)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/korwa.toml
# every sign-off configuration, for make check
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
BENCH ?= harmonics

.PHONY: all build sim bench wakeup test trim signoff layout layout-png wakeup-png check clean flow model-sweeps \
	$(CONFIGS:signoff/%.toml=signoff-%)

all: build

build: build/wake_sequencer.vvp build/wake_sequencer_cells.sp

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# the sequencer on the kit's cells, for the power-down bench
build/wake_sequencer.json: rtl/wake_sequencer.sv tools/synth_sequencer.py
	mkdir -p build
	$(PYTHON) tools/synth_sequencer.py build

build/wake_sequencer_cells.sp: build/wake_sequencer.json tools/cells_spice.py
	$(PYTHON) tools/cells_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice --top wake_sequencer --out $@

# the kit's Verilog model of each cell that the RTL instantiates, cut from its library at run time
STDCELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v
RTL_CELLS := sg13g2_or2_1

build/cells.v: $(STDCELL_VERILOG)
	mkdir -p build
	for cell in $(RTL_CELLS); do \
	  awk -v cell=$$cell '$$1 == "module" && $$2 == cell { print "`timescale 1ns/10ps"; keep = 1 } \
	    keep && !/^[ \t]*(specify|endspecify|\(.*=>)/ { print } $$1 == "endmodule" { keep = 0 }' $<; \
	done > $@
	for cell in $(RTL_CELLS); do grep -q "module $$cell" $@ || exit 1; done

build/wake_sequencer.vvp: rtl/wake_sequencer.sv build/cells.v
	iverilog -g2012 -s wake_sequencer -o $@ $^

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

# the datasheet's wake-up plot, from the slow corner's run of the last signoff run
wakeup-png:
	$(PYTHON) tools/plot_wakeup.py build/signoff/korwa/spec/wakeup/slow --phase after_edge \
	  --title "slow corner, enable 0.1 ns after a rising clock edge" --out doc/wakeup.png

# everything CI runs: build, unit tests, the drawn core, then every sign-off configuration
# Every configuration runs at once: the drawn core's few runs fill cores that the macro's last
# runs leave idle. Each run's output is printed whole when it ends.
check: build test layout
	$(if $(CONFIGS),,$(error no sign-off configuration in signoff/))
	$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

$(CONFIGS:signoff/%.toml=signoff-%): signoff-%:
	signoff run signoff/$*.toml

clean:
	rm -rf build

# the wake-up sequencer through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) benches/flow.py

# the Verilog-A model fitted at each corner, swept over input power and frequency, into doc/model_sweeps.md
model-sweeps: build
	$(PYTHON) tools/model_sweeps.py
