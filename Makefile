MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH      ?= tclsh
NGSPICE    ?= ngspice
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := $(shell $(TCLSH) scripts/cell_names.tcl)
GDS   := $(CELLS:%=build/gds/%.gds) build/gds/gain_cell.gds
# the layout check judges transistor rows and their rings, so capacitor cells are left out
CHECKED := $(filter-out build/gds/mim_cap_%,$(GDS))
LIB   := $(wildcard lib/filpair/*.tcl)
BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

# committed files that a generator writes, and the run folders it writes them from
GENERATED := sizing/device_table.txt cells/gain_cell.spice $(CELLS:%=cells/%.spice) \
	tests/cases/code_register.vec
FRESH     := build/generated
SIGNOFF_RUN := build/signoff/filpair
# benches run again on the schematic, for the datasheet's comparison with the extracted cell
SCHEMATIC_BENCHES := op ac noise offset cmrr

.PHONY: all layouts schematics sizing test unit check-layout check-generated check-datasheet check-register \
	datasheet schematic-results layout-picture signoff pending clean $(BENCHES:%=bench-%)

all: sizing schematics layouts

layouts: $(GDS)

build/gds/%.gds: $(LIB) cells/test_cells.tcl cells/build_cell.tcl
	@mkdir -p build/gds build/log
	CELL=$* GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) cells/build_cell.tcl > build/log/$*.log 2>&1 || (tail -20 build/log/$*.log; exit 1)
	@test -s $@

build/gds/gain_cell.gds: $(LIB) sizing/device_table.txt cells/gain_cell_layout.tcl
	@mkdir -p build/gds build/log
	@rm -f $@
	GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) cells/gain_cell_layout.tcl > build/log/gain_cell.log 2>&1 || (tail -20 build/log/gain_cell.log; exit 1)
	@test -s $@

schematics:
	$(TCLSH) cells/schematics.tcl

sizing:
	$(TCLSH) sizing/sizing.tcl

# every generator writes into a fresh folder, and each committed copy must match its output
check-generated:
	rm -rf $(FRESH)
	@mkdir -p $(FRESH)/cells
	$(TCLSH) sizing/sizing.tcl $(FRESH) > /dev/null
	$(TCLSH) cells/schematics.tcl $(FRESH)/cells
	$(TCLSH) tests/cases/code_register_vectors.tcl $(FRESH)/tests/cases/code_register.vec
	$(TCLSH) scripts/check_generated.tcl $(FRESH) $(GENERATED)

schematic-results:
	@mkdir -p build/log
	@for bench in $(SCHEMATIC_BENCHES); do \
		echo "signoff sim signoff/filpair.toml $$bench --schematic"; \
		signoff sim signoff/filpair.toml $$bench --schematic > build/log/schematic_$$bench.log 2>&1 || \
			{ tail -20 build/log/schematic_$$bench.log; exit 1; }; \
	done

datasheet: schematic-results
	$(TCLSH) doc/datasheet_tables.tcl $(SIGNOFF_RUN) doc/datasheet_tables.rst
	$(TCLSH) doc/cosim_tables.tcl $(SIGNOFF_RUN) doc/cosim_tables.rst

check-datasheet: schematic-results
	@mkdir -p $(FRESH)/doc
	$(TCLSH) doc/datasheet_tables.tcl $(SIGNOFF_RUN) $(FRESH)/doc/datasheet_tables.rst
	$(TCLSH) doc/cosim_tables.tcl $(SIGNOFF_RUN) $(FRESH)/doc/cosim_tables.rst
	$(TCLSH) scripts/check_generated.tcl -last-digit $(FRESH) doc/datasheet_tables.rst doc/cosim_tables.rst

# one bench at tt on the committed schematic, outside signoff
$(BENCHES:%=bench-%): bench-%:
	@rm -rf build/bench/$* && mkdir -p build/bench/$*
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs ROOT=%s\n' "$(CURDIR)" > build/bench/$*/.spiceinit
	@cd build/bench/$* && { $(NGSPICE) -b $(CURDIR)/benches/$*.sp > run.log 2>&1; status=$$?; \
		grep -E '^(error: |[a-z_0-9]+ = )' run.log || true; \
		if [ $$status -eq 0 ] && [ $* = ac ]; then $(TCLSH) $(CURDIR)/benches/gain_figures.tcl run.log || status=1; fi; \
		exit $$status; }

layout-picture: build/gds/gain_cell.gds
	$(PYTHON_EXE) doc/figures/render_layout.py $< doc/figures/gain_cell_layout.png

unit:
	$(TCLSH) tests/all.tcl

# the register in Yosys, Icarus and XSPICE against one vector file
check-register:
	$(TCLSH) checks/register_check.tcl -vectors tests/cases/code_register.vec -work build/register

check-layout: $(CHECKED)
	@test -n "$(CHECKED)" || (echo "check-layout: no test cells"; exit 1)
	@status=0; for gds in $(CHECKED); do $(PYTHON_EXE) checks/layout_check.py $$gds || status=1; done; exit $$status

signoff: layouts
	signoff run signoff/filpair.toml

test: check-generated unit check-register layouts check-layout
	signoff run signoff/filpair.toml
	$(MAKE) check-datasheet

pending:
	@cat signoff/pending

clean:
	rm -rf build
