MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH   ?= tclsh
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := $(shell $(TCLSH) scripts/cell_names.tcl)
GDS   := $(CELLS:%=build/gds/%.gds)
# the layout check judges transistor rows and their rings, so capacitor cells are left out
CHECKED := $(filter-out build/gds/mim_cap_%,$(GDS))
LIB   := $(wildcard lib/filpair/*.tcl)

.PHONY: all layouts schematics sizing test unit check-layout signoff pending clean

all: layouts schematics sizing

layouts: $(GDS)

build/gds/%.gds: $(LIB) cells/test_cells.tcl cells/build_cell.tcl
	@mkdir -p build/gds build/log
	CELL=$* GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) cells/build_cell.tcl > build/log/$*.log 2>&1 || (tail -20 build/log/$*.log; exit 1)
	@test -s $@

schematics:
	$(TCLSH) cells/schematics.tcl

sizing:
	$(TCLSH) sizing/sizing.tcl

unit:
	$(TCLSH) tests/all.tcl

check-layout: $(CHECKED)
	@test -n "$(CHECKED)" || (echo "check-layout: no test cells"; exit 1)
	@status=0; for gds in $(CHECKED); do $(PYTHON_EXE) checks/layout_check.py $$gds || status=1; done; exit $$status

signoff: layouts
	signoff run signoff/filpair.toml

test: unit layouts check-layout
	signoff run signoff/filpair.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
