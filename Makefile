PYTHON ?= python3
CONFIG := signoff/stimulator.toml
SEQUENCER := build/sequencer_cosim.vvp
# phases of 4 us and a gap of 2 us, for the stress and startup benches, whose figures do not come from the phase charge
SEQUENCER_BRIEF := build/sequencer_brief.vvp
# The kit's cell library writes each cell's code to <temporary folder>/<cell>_pre.py as KLayout starts and deletes
# it after loading, so KLayout runs in two copies of the project at once (the fault builds) would delete each other's
# files; each copy keeps them under its own build folder
KLAYOUT := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup test pulse signoff trim crossings layout picture clean

all: $(SEQUENCER) $(SEQUENCER_BRIEF) build/core.gds build/core_extracted.spice

$(SEQUENCER): rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

$(SEQUENCER_BRIEF): rtl/sequencer.sv rtl/sequencer_cosim.sv
	mkdir -p build
	iverilog -g2012 -Psequencer_cosim.PHASE_CYCLES=40 -Psequencer_cosim.GAP_CYCLES=20 -o $@ $^

build/core.gds: layout/core.py
	mkdir -p build
	$(KLAYOUT) -r layout/core.py

# Magic extracts every finger as a device of its own; joined again as the schematic writes them, the core simulates
# with 162 MOS in place of 819
CORE_SOURCES := layout/extract.toml $(addprefix cells/,core.spice hbridge.spice sink_mirror.spice source_mirror.spice midrail.spice)

build/core_extracted.spice: build/core.gds $(CORE_SOURCES) scripts/merge_fingers.py
	signoff extract layout/extract.toml core
	$(PYTHON) scripts/merge_fingers.py build/extracted/core.spice > $@

layout: build/core.gds

# the picture in doc/ is committed, so it is only redrawn on request
picture: build/core.gds
	$(KLAYOUT) -r layout/picture.py

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

test: setup all
	$(PYTHON) -m pytest -q tests

pulse: setup all
	signoff sim $(CONFIG) pulse --corner typical

signoff: setup all
	signoff run $(CONFIG)
	signoff run signoff/core.toml

# production trim at every process corner, and the block benches at the crossings; neither runs in CI
trim: setup all
	signoff run benches/trim.toml -v > build/trim.log 2>&1 || true
	$(PYTHON) scripts/results_table.py build/signoff/trim "make trim, commit $$(git rev-parse --short HEAD)" > doc/trim_results.rst

crossings: setup all
	signoff run benches/blocks/blocks.toml -v > build/crossings.log 2>&1 || true
	$(PYTHON) scripts/results_table.py build/signoff/blocks "make crossings, commit $$(git rev-parse --short HEAD)" > doc/crossing_results.rst

clean:
	rm -rf build
