CELLS := cap_unit cap_dummy res_half switch_tg switch_mux switch_vin switch_reset switch_reset_mid
GDS := $(CELLS:%=build/gds/%.gds)
DESIGN := design/adc8.toml
SIZES := build/design/adc8.json
SLICES := $(shell seq -f 'slice_k%02g' 1 15)
BLOCKS := latch comparator bias $(SLICES) slices_1_8_15
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
ARRAYS := cap_array2 cap_array3 cap_array4 cap_array5 cap_replica
ARRAY_GDS := $(ARRAYS:%=build/gds/%.gds)
# leaves drawn from the comparator's sizes, checked against the netlister's schematics
BLOCK_GDS := build/gds/latch.gds build/gds/comparator.gds build/gds/bias.gds
SLICE_GDS := $(SLICES:%=build/gds/%.gds) build/gds/slices_1_8_15.gds
STRING_CELLS := string tap_mux string_mux
STRING_GDS := $(STRING_CELLS:%=build/gds/%.gds)
PYTHON ?= python3
# the package and its Python dependencies, installed once for each version of pyproject.toml
INSTALLED := build/installed.stamp

.PHONY: all install sizes arrays strings check test ring memory settling signoff characterise pictures process clean trace

all: $(SIZES) $(GDS) $(NETLISTS) $(ARRAY_GDS) $(BLOCK_GDS) $(SLICE_GDS) $(STRING_GDS)

install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	mkdir -p $(@D) && touch $@

sizes: $(SIZES)

$(SIZES): $(DESIGN) design/process/sky130.json signoff/adc8.limits.toml $(wildcard ristep/sizing/*.py) | $(INSTALLED)
	$(PYTHON) -m ristep.cli size $(DESIGN) --out $@

$(NETLISTS) &: $(SIZES) design/process/sky130.json ristep/netlist.py
	$(PYTHON) -m ristep.cli netlist --sizes $(SIZES)

arrays: $(ARRAY_GDS)

TILER := $(SIZES) build/gds/cap_unit.gds build/gds/cap_dummy.gds $(wildcard ristep/tiler/*.py)

build/gds/cap_array%.gds: $(TILER)
	$(PYTHON) -m ristep.cli tile cap_array$*

build/gds/cap_replica.gds: $(TILER)
	$(PYTHON) -m ristep.cli tile cap_replica

strings: $(STRING_GDS)

STRING_LEAVES := $(SIZES) build/gds/res_half.gds build/gds/switch_mux.gds $(wildcard ristep/tiler/*.py)

build/gds/string.gds build/gds/tap_mux.gds build/gds/string_mux.gds: build/gds/%.gds: $(STRING_LEAVES)
	$(PYTHON) -m ristep.cli tile $*

SLICE_LEAVES := $(SIZES) build/gds/cap_array4.gds build/gds/cap_replica.gds build/gds/comparator.gds \
	build/gds/switch_vin.gds build/gds/switch_tg.gds build/gds/switch_reset.gds build/gds/switch_reset_mid.gds \
	$(wildcard ristep/tiler/*.py)

build/gds/slice_k%.gds: $(SLICE_LEAVES)
	$(PYTHON) -m ristep.cli tile slice_k$*

build/gds/slices_1_8_15.gds: $(SLICE_LEAVES) build/gds/bias.gds
	$(PYTHON) -m ristep.cli tile slices_1_8_15

build/gds/latch.gds build/gds/comparator.gds: cells/latch_cell.tcl
build/gds/comparator.gds: $(wildcard cells/preamp.tcl)

build/gds/%.gds: cells/%.tcl cells/common.tcl cells/magic.sh $(SIZES)
	params=$$($(PYTHON) -m ristep.cli params $* --sizes $(SIZES)) && RISTEP_PARAMS="$$params" cells/magic.sh $*

test: $(INSTALLED)
	$(PYTHON) -m pytest -q

# the project's own layout check, on every array
ring: $(ARRAY_GDS)
	$(PYTHON) -m ristep.dummy_ring --placements build/tiler $(ARRAY_GDS)

# the project's own bench of what a slice keeps of the previous conversion, at ss_cold
memory: $(SIZES) $(NETLISTS)
	$(PYTHON) benches/acquisition.py

# the project's study of tap settling after a jump from segment 15 to segment 7, at ss_cold; it takes
# a few minutes on one core, so it stays outside make check
settling: all
	$(PYTHON) benches/tap_settling.py

# the project's tracing of the extracted offset: edited copies of the tt column, each through the
# offset bench's nominal point and samples 1 to 6 (make trace EDITS="remove:string/controls even:all")
EDITS ?= even:all
trace: all
	signoff sim signoff/adc8.toml offset --corner tt --out build/signoff/trace
	$(PYTHON) benches/parasitic_trace.py build/signoff/trace/spec/offset $(EDITS)

signoff: all
	signoff run signoff/adc8.toml

check: all test ring memory signoff

characterise: all
	signoff extract signoff/adc8.toml
	$(PYTHON) -m ristep.cli characterise

# the pictures in doc/ are committed; this redraws them from the built layouts
pictures: build/gds/cap_array4.gds build/gds/comparator.gds build/gds/slice_k05.gds build/gds/string_mux.gds
	$(PYTHON) -m ristep.picture build/gds/cap_array4.gds doc/pictures/cap_array4.png --width 640 --height 600
	$(PYTHON) -m ristep.picture build/gds/comparator.gds doc/pictures/comparator.png --width 1000 --height 220
	$(PYTHON) -m ristep.picture build/gds/slice_k05.gds doc/pictures/slice_k05.png --width 1000 --height 420
	$(PYTHON) -m ristep.picture build/gds/string_mux.gds doc/pictures/string_mux.png --width 1000 --height 500

# the process table is committed; this regenerates it from ngspice
process: $(INSTALLED)
	$(PYTHON) -m ristep.process

clean:
	rm -rf build
