MAGIC   ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH   ?= tclsh

CELLS := $(shell $(TCLSH) scripts/cell_names.tcl)
GDS   := $(CELLS:%=build/gds/%.gds)
LIB   := $(wildcard lib/filpair/*.tcl)

.PHONY: all layouts schematics sizing test unit signoff pending clean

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

signoff: layouts
	signoff run signoff/filpair.toml

test: unit layouts
	signoff run signoff/filpair.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build
