PYTHON ?= python3
CONFIG := signoff/stimulator.toml
SEQUENCER := build/sequencer_cosim.vvp

.PHONY: all setup test pulse signoff clean

all: $(SEQUENCER)

$(SEQUENCER): rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test: setup all
	$(PYTHON) -m pytest -q tests

pulse: setup all
	signoff sim $(CONFIG) pulse --corner typical

signoff: setup all
	signoff run $(CONFIG)

clean:
	rm -rf build
