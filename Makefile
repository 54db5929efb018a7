# Korwa build, simulation and test targets

PYTHON ?= python3
CONFIG := signoff/korwa.toml
CORNER ?= typical

.PHONY: all build sim wakeup test trim signoff check clean

all: build

build: build/wake_sequencer.vvp

build/wake_sequencer.vvp: rtl/wake_sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

sim: build
	signoff sim $(CONFIG) harmonics --corner $(CORNER)

wakeup: build
	signoff sim $(CONFIG) wakeup --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

trim: build
	$(PYTHON) tools/trim_search.py | tee build/trim_search.txt

signoff: build
	signoff run $(CONFIG)

# everything CI runs: build, unit tests, then every sign-off configuration
check: build test
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
