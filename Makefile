CELLS := cap_unit cap_dummy res_half switch_tg switch_mux
GDS := $(CELLS:%=build/gds/%.gds)
PYTHON ?= python3

.PHONY: all check test signoff characterise clean

all: $(GDS)

build/gds/%.gds: cells/%.tcl cells/common.tcl cells/magic.sh
	cells/magic.sh $*

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/adc8.toml

check: all test signoff

characterise: all
	signoff extract signoff/adc8.toml
	$(PYTHON) -m ristep.cli characterise

clean:
	rm -rf build
