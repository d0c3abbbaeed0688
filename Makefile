MAGIC      ?= magic
MAGICRC    ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH      ?= tclsh
NGSPICE    ?= ngspice
OPENVAF    ?= openvaf
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS := $(shell $(TCLSH) scripts/cell_names.tcl)
# gain cells drawn from the fixed tables in tests/cases, each signed off like the test cells
TABLE_CELLS := $(shell $(TCLSH) scripts/cell_names.tcl tables)
TABLE_GDS   := $(TABLE_CELLS:%=build/gds/%.gds)
GDS   := $(CELLS:%=build/gds/%.gds) build/gds/gain_cell.gds build/gds/gain_cell_cascode.gds $(TABLE_GDS)
# the layout check judges transistor rows and their rings, so capacitor cells are left out
CHECKED := $(filter-out build/gds/mim_cap_%,$(GDS))
LIB   := $(wildcard lib/filpair/*.tcl)
BENCHES := $(basename $(notdir $(wildcard benches/*.sp)))

# committed files that a generator writes, and the run folders it writes them from
# the cascoded variant's copies of the gain cell's benches
CASCODE_BENCHES := $(addprefix benches/gain_cell_cascode/,op.sp ac.sp noise.sp offset.sp cmrr.sp servo.inc)
GENERATED := sizing/device_table.txt cells/gain_cell.spice $(CELLS:%=cells/%.spice) $(TABLE_CELLS:%=cells/%.spice) \
	sizing/cascode_device_table.txt cells/gain_cell_cascode.spice $(CASCODE_BENCHES) \
	tests/cases/code_register.vec models/gain_cell.va models/gain_cell.spice \
	doc/crossings.rst doc/monte_carlo.rst doc/input_range.rst doc/half_width.rst
FRESH     := build/generated
SIGNOFF_RUN := build/signoff/filpair
# benches run again on the schematic, for the datasheet's comparison with the extracted cell
SCHEMATIC_BENCHES := op ac noise offset cmrr
# studies outside CI, on the extracted cell, with the crossing corners and study benches added
STUDIES := signoff/studies.toml
PLOT_VENV := build/plot-venv

.PHONY: all layouts schematics table-schematics gain-cell-score sizing cell-benches test unit check-layout check-generated check-datasheet check-register \
	check-symbol check-model cascode-schematic-results cascode-tables check-cascode-tables datasheet schematic-results layout-picture signoff pending clean lef model \
	model-figures crossings monte-carlo monte-carlo-repeat input-range half-width plots $(BENCHES:%=bench-%)

all: sizing schematics layouts build/lef/gain_cell.lef build/models/gain_cell.osdi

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

build/gds/gain_cell_cascode.gds: $(LIB) sizing/cascode_device_table.txt cells/gain_cell_layout.tcl
	@mkdir -p build/gds build/log
	@rm -f $@
	DRAW=gain_cell_cascode GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) cells/gain_cell_layout.tcl > build/log/gain_cell_cascode.log 2>&1 || (tail -20 build/log/gain_cell_cascode.log; exit 1)
	@test -s $@

$(TABLE_GDS): build/gds/gain_cell_%.gds: tests/cases/gain_cell_table_%.txt $(LIB) cells/gain_cell_layout.tcl
	@mkdir -p build/gds build/log
	@rm -f $@
	CELL=gain_cell_$* TABLE=$< GDS=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) cells/gain_cell_layout.tcl > build/log/gain_cell_$*.log 2>&1 || (tail -20 build/log/gain_cell_$*.log; exit 1)
	@test -s $@

build/lef/gain_cell.lef: build/gds/gain_cell.gds cells/gain_cell_lef.tcl cells/gain_cell.spice
	@mkdir -p build/lef build/log
	GDS=$< LEF=$@ $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) cells/gain_cell_lef.tcl > build/log/gain_cell_lef.log 2>&1 || (tail -20 build/log/gain_cell_lef.log; exit 1)
	@test -s $@

# the committed LEF, which signoff's rebuilt check holds against build/lef
lef: build/lef/gain_cell.lef
	@mkdir -p lef
	cp $< lef/gain_cell.lef

schematics: table-schematics
	$(TCLSH) cells/schematics.tcl

# the schematic of each fixed table, with its subcircuit named as the cell
table-schematics:
	@for cell in $(TABLE_CELLS); do \
		echo "$(TCLSH) cells/gain_cell_schematic.tcl tests/cases/gain_cell_table_$${cell#gain_cell_}.txt cells/$$cell.spice $$cell"; \
		$(TCLSH) cells/gain_cell_schematic.tcl tests/cases/gain_cell_table_$${cell#gain_cell_}.txt cells/$$cell.spice $$cell || exit 1; \
	done

# how many random tables of the documented range the floorplan places, under the stub; a score, not a gate
gain-cell-score:
	$(TCLSH) tests/gain_cell_score.tcl

# the behavioural model: figures from the sign-off run, then the model from the figures
model-figures:
	$(TCLSH) models/gain_cell_model.tcl figures $(SIGNOFF_RUN) models/gain_cell_extracted.txt

model:
	$(TCLSH) models/gain_cell_model.tcl model models/gain_cell_extracted.txt models

build/models/gain_cell.osdi: models/gain_cell.va
	@mkdir -p build/models
	$(OPENVAF) $< -o $@ > build/models/openvaf.log 2>&1 || (cat build/models/openvaf.log; exit 1)
	@test -s $@

sizing:
	$(TCLSH) sizing/sizing.tcl
	$(MAKE) cell-benches

cell-benches:
	$(TCLSH) benches/cell_benches.tcl gain_cell_cascode sizing/cascode_device_table.txt

# every generator writes into a fresh folder, and each committed copy must match its output
check-generated:
	rm -rf $(FRESH)
	@mkdir -p $(FRESH)/cells $(FRESH)/doc
	$(TCLSH) sizing/sizing.tcl $(FRESH) > /dev/null
	$(TCLSH) benches/cell_benches.tcl gain_cell_cascode $(FRESH)/sizing/cascode_device_table.txt $(FRESH)/benches/gain_cell_cascode
	$(TCLSH) cells/schematics.tcl $(FRESH)/cells
	@for cell in $(TABLE_CELLS); do \
		$(TCLSH) cells/gain_cell_schematic.tcl tests/cases/gain_cell_table_$${cell#gain_cell_}.txt $(FRESH)/cells/$$cell.spice $$cell || exit 1; \
	done
	$(TCLSH) tests/cases/code_register_vectors.tcl $(FRESH)/tests/cases/code_register.vec
	$(TCLSH) models/gain_cell_model.tcl model models/gain_cell_extracted.txt $(FRESH)/models
	$(TCLSH) doc/crossings_table.tcl doc/crossings.csv $(FRESH)/doc/crossings.rst
	$(TCLSH) doc/monte_carlo_table.tcl doc/monte_carlo.csv $(FRESH)/doc/monte_carlo.rst
	$(TCLSH) doc/input_range_table.tcl doc/input_range.csv $(FRESH)/doc/input_range.rst
	$(TCLSH) scripts/half_width.tcl table doc/half_width.csv $(FRESH)/doc/half_width.rst
	$(TCLSH) scripts/check_generated.tcl $(FRESH) $(GENERATED)

schematic-results:
	@mkdir -p build/log
	@for bench in $(SCHEMATIC_BENCHES); do \
		echo "signoff sim signoff/filpair.toml $$bench --schematic"; \
		signoff sim signoff/filpair.toml $$bench --schematic > build/log/schematic_$$bench.log 2>&1 || \
			{ tail -20 build/log/schematic_$$bench.log; exit 1; }; \
	done

datasheet: schematic-results
	$(TCLSH) doc/summary_table.tcl $(SIGNOFF_RUN) doc/summary_table.rst
	$(TCLSH) doc/datasheet_tables.tcl $(SIGNOFF_RUN) doc/datasheet_tables.rst
	$(TCLSH) doc/cosim_tables.tcl $(SIGNOFF_RUN) doc/cosim_tables.rst
	$(TCLSH) checks/model_check.tcl -table doc/model_tables.rst > /dev/null

# the committed tables and model figures against the sign-off run just made
check-datasheet: schematic-results
	@mkdir -p $(FRESH)/doc $(FRESH)/models
	$(TCLSH) doc/summary_table.tcl $(SIGNOFF_RUN) $(FRESH)/doc/summary_table.rst
	$(TCLSH) doc/datasheet_tables.tcl $(SIGNOFF_RUN) $(FRESH)/doc/datasheet_tables.rst
	$(TCLSH) doc/cosim_tables.tcl $(SIGNOFF_RUN) $(FRESH)/doc/cosim_tables.rst
	$(TCLSH) models/gain_cell_model.tcl figures $(SIGNOFF_RUN) $(FRESH)/models/gain_cell_extracted.txt
	$(TCLSH) scripts/check_generated.tcl -last-digit $(FRESH) doc/summary_table.rst doc/datasheet_tables.rst \
		doc/cosim_tables.rst models/gain_cell_extracted.txt

# the cascoded variant's tables, from its sign-off run on the extracted cell and its benches run
# again on the schematic
# give CASCODE_TABLES_OPTIONS=-schematic for a sign-off run made while the cell had no layout
CASCODE_RUN := build/signoff/filpair_cascode
CASCODE_SCHEMATIC_BENCHES := op ac noise offset cmrr saturation decoder
CASCODE_TABLES_OPTIONS ?=

cascode-schematic-results:
	@mkdir -p build/log
	@for bench in $(CASCODE_SCHEMATIC_BENCHES); do \
		echo "signoff sim signoff/filpair_cascode.toml $$bench --schematic"; \
		signoff sim signoff/filpair_cascode.toml $$bench --schematic > build/log/cascode_schematic_$$bench.log 2>&1 || \
			{ tail -20 build/log/cascode_schematic_$$bench.log; exit 1; }; \
	done

cascode-tables: cascode-schematic-results
	$(TCLSH) doc/cascode_tables.tcl $(CASCODE_TABLES_OPTIONS) $(CASCODE_RUN) doc/cascode_tables.rst

check-cascode-tables: cascode-schematic-results
	@mkdir -p $(FRESH)/doc
	$(TCLSH) doc/cascode_tables.tcl $(CASCODE_TABLES_OPTIONS) $(CASCODE_RUN) $(FRESH)/doc/cascode_tables.rst
	$(TCLSH) scripts/check_generated.tcl -last-digit $(FRESH) doc/cascode_tables.rst

# one bench at tt outside signoff, on the committed schematic or the register model
$(BENCHES:%=bench-%): bench-%:
	@rm -rf build/bench/$* && mkdir -p build/bench/$*
	@printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nsetcs ROOT=%s\n' "$(CURDIR)" > build/bench/$*/.spiceinit
	@cd build/bench/$* && { $(NGSPICE) -b $(CURDIR)/benches/$*.sp > run.log 2>&1; status=$$?; \
		grep -E '^(error: |[a-z_0-9]+ = )' run.log || true; \
		if [ $$status -eq 0 ] && [ $* = ac ]; then $(TCLSH) $(CURDIR)/benches/gain_figures.tcl run.log || status=1; fi; \
		exit $$status; }

layout-picture: build/gds/gain_cell.gds build/gds/gain_cell_cascode.gds
	$(PYTHON_EXE) doc/figures/render_layout.py build/gds/gain_cell.gds doc/figures/gain_cell_layout.png
	$(PYTHON_EXE) doc/figures/render_layout.py build/gds/gain_cell_cascode.gds doc/figures/gain_cell_cascode_layout.png

# every process, temperature and supply of the specification's range, with the RC corners both ways
crossings:
	$(TCLSH) scripts/crossings.tcl run build/studies/crossings doc/crossings.csv
	$(TCLSH) doc/crossings_table.tcl doc/crossings.csv doc/crossings.rst

# a sample past its limit is written to both files like the others, and then the study fails
monte-carlo:
	$(TCLSH) scripts/monte_carlo.tcl run build/studies/monte_carlo doc/monte_carlo.csv doc/monte_carlo.rst

# the same study into another folder, held to the committed samples
monte-carlo-repeat:
	$(TCLSH) scripts/monte_carlo.tcl run build/studies/monte_carlo_repeat build/studies/monte_carlo_repeat.csv \
		build/studies/monte_carlo_repeat.rst
	$(TCLSH) scripts/monte_carlo.tcl compare doc/monte_carlo.csv build/studies/monte_carlo_repeat.csv

input-range:
	$(TCLSH) scripts/input_range.tcl run build/studies/input_range doc/input_range.csv
	$(TCLSH) doc/input_range_table.tcl doc/input_range.csv doc/input_range.rst

# the input pair at half width on a patched copy: the fault's own row, every crossing, and offset samples
half-width:
	$(TCLSH) scripts/half_width.tcl run build/studies/half_width doc/half_width.csv
	$(TCLSH) scripts/half_width.tcl table doc/half_width.csv doc/half_width.rst

# matplotlib comes from PyPI into a folder of its own, for the datasheet's figures only
$(PLOT_VENV)/bin/python:
	python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install -q matplotlib==3.11.2 pillow==13.0.0

plots: $(PLOT_VENV)/bin/python
	@rm -rf build/studies/plots && mkdir -p build/studies
	signoff sim $(STUDIES) ac_curves noise_curve --corner tt -j 2 --out build/studies/plots > build/studies/plots.log 2>&1 || \
		{ tail -20 build/studies/plots.log; exit 1; }
	$(PLOT_VENV)/bin/python doc/figures/plots.py build/studies/plots doc/crossings.csv doc/monte_carlo.csv doc/figures

unit:
	$(TCLSH) tests/all.tcl

# the register in Yosys, Icarus and XSPICE against one vector file
check-register:
	$(TCLSH) checks/register_check.tcl -vectors tests/cases/code_register.vec -work build/register

# the gain cell's xschem symbol against its subcircuit, in the symbol and in the testbench netlist
check-symbol:
	$(TCLSH) checks/symbol_check.tcl

check-layout: $(CHECKED)
	@test -n "$(CHECKED)" || (echo "check-layout: no test cells"; exit 1)
	@status=0; for gds in $(CHECKED); do $(PYTHON_EXE) checks/layout_check.py $$gds || status=1; done; exit $$status

# the behavioural model against the extracted cell's committed tt figures
check-model:
	@mkdir -p $(FRESH)/doc
	$(TCLSH) checks/model_check.tcl -table $(FRESH)/doc/model_tables.rst
	$(TCLSH) scripts/check_generated.tcl -last-digit $(FRESH) doc/model_tables.rst

signoff: layouts build/lef/gain_cell.lef
	signoff run signoff/filpair.toml

test: check-generated unit check-register check-symbol check-model layouts check-layout build/lef/gain_cell.lef
	signoff run signoff/filpair.toml
	$(MAKE) check-datasheet
	signoff run signoff/filpair_cascode.toml
	$(MAKE) check-cascode-tables

pending:
	@cat signoff/pending

clean:
	rm -rf build
