# filpair

filpair is a variable-gain transconductance stage for the SKY130 1.8 V devices, together with
the Magic Tcl primitive library it is drawn from. The gain cell is an NMOS differential pair with
a PMOS current-mirror load and an NMOS tail mirror that copies a 10 uA reference into a 100 uA
tail. A 3-bit code switches binary-weighted NMOS shunts between the mirror's diode node and the
output, which sets the gain from code 0 (lowest) to code 7 (the plain five-transistor stage).
The limits that the cell must meet are in signoff/filpair.limits.toml.

The gain cell's schematic (cells/gain_cell.spice) is generated from the device table, and its
layout is drawn whole from the primitives with every size read from the same table
(doc/layout.rst). The sign-off checks the layout for DRC and LVS, extracts it with wire
resistance and capacitance, and simulates the testbenches on the extracted netlist at the seven
corners of the specification. doc/datasheet.rst gives the results beside the schematic's.

The second release adds a cascoded high-gain variant, `gain_cell_cascode` (doc/cascode.rst),
with the gain cell's ports. Its limits are in signoff/filpair_cascode.limits.toml and its
configuration is signoff/filpair_cascode.toml. It is drawn whole from the library's primitives
(`make build/gds/gain_cell_cascode.gds`), and `signoff run` judges every row on its netlist
extracted with wire resistance and capacitance.

The primitive library (lib/filpair) paints its own geometry in Magic. Each procedure checks its
parameters, draws, and returns the bounding box and pin shapes. doc/primitives.rst describes
them.

## Set-up

A machine with Magic 8.3, netgen, ngspice 45, KLayout, Icarus Verilog, Yosys, xschem 3.4,
OpenVAF, the sky130A kit under `$PDK_ROOT` and the `signoff` command is needed. `signoff` is the project's sign-off tool: only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending with its reason.

    make          # writes every layout, schematic, the LEF and the device table from source, compiles the behavioural model, and prints the sizing report
    make test     # the whole test, as CI runs it (below)

`make test` first runs every generator into build/generated and fails when a committed
generated file (the device table, the schematics, the code register's vector file, the
behavioural model and the tables of the studies below) differs from its generator's output, naming the file and the line. It then
runs the unit tests, the code register check (`make check-register`, below), the symbol check
(`make check-symbol`) and the model check (`make check-model`), builds the layouts and the LEF,
runs the layout check and `signoff run signoff/filpair.toml`. Last it runs the benches again on
the schematic (`make schematic-results`, which calls `signoff sim ... --schematic` for the op,
ac, noise, offset and cmrr benches) and checks doc/summary_table.rst, doc/datasheet_tables.rst,
doc/cosim_tables.rst and models/gain_cell_extracted.txt against the files written from the runs, allowing one unit
in each figure's last printed digit because the extraction moves the figures slightly from run
to run. `make datasheet` rewrites those tables from the last runs, and `make layout-picture`
renders doc/figures/gain_cell_layout.png and doc/figures/gain_cell_cascode_layout.png from the built GDS. The views (symbol, LEF and
behavioural model) are described in doc/datasheet.rst. After the gain cell, `make test` runs
`signoff run signoff/filpair_cascode.toml` on the cascoded variant, runs its benches again on the
schematic (`make cascode-schematic-results`) and checks doc/cascode_tables.rst against those runs
(`make cascode-tables` rewrites it).

A test case that fails and stays in is listed in tests/misses with its reason. tests/all.tcl
prints every listed miss, does not count it as a failure, and fails when a listed case passes,
so the list must shrink as cases are met.

A single bench can be run on its own at the typical corner with `make bench-NAME` (for example
`make bench-ac`). The benches find the kit through `$PDK_ROOT`, and the run's output is kept in
build/bench/NAME/run.log.

## Studies outside CI

Five studies of the extracted cell run outside CI, each through `signoff sim` with
signoff/studies.toml, which adds the crossing corners and the study benches to the sign-off's
cell and benches. Each writes its figures to a committed CSV under doc/ with the commit it ran
at, and a script writes the document's tables from that CSV. `make test` writes the tables again
from the committed CSVs and fails when they differ. A study whose `signoff sim` exits 1 because
a row missed still writes its CSV and tables; any other failed run stops it with its log named.

    make crossings            # op, ac and noise at every process, temperature and supply crossing (doc/crossings.rst)
    make monte-carlo          # 500 mismatch samples at tt and 200 at each extreme corner (doc/monte_carlo.rst)
    make monte-carlo-repeat   # the same samples again into build/, held to the committed ones
    make input-range          # common-mode range at 1.62 V and the 1 dB compression input (doc/input_range.rst)
    make half-width           # the input pair at half width on a patched copy: its fault row, every crossing, 200 offset samples (doc/half_width.rst)
    make plots                # the datasheet's figures, with matplotlib from PyPI in build/plot-venv

## Code register

The 3-bit gain code is held by a register outside the drawn cell (doc/code_register.rst). It is
written once in Verilog (rtl/code_register.v) and modelled for ngspice with XSPICE digital code
models (benches/code_register.inc). XSPICE is used rather than d_cosim with a Verilator build
because it needs no compiled object to build and install: the register is three flip-flops and
their load multiplexers, ngspice 45 carries the code models, and the equivalence check holds the
model to the Verilog. `make check-register` synthesises the Verilog in Yosys and fails on an
inferred latch, runs the Icarus testbench (rtl/code_register_tb.v) and the XSPICE model on the
vector file tests/cases/code_register.vec, and fails when either output sequence departs from
the file's expected column or from the other. The co-simulation bench (benches/cosim.sp) lets
the XSPICE register clock the extracted cell through its eight codes.

## Layout

| folder | contents |
| --- | --- |
| lib/filpair/ | primitive library (Tcl package for Magic) |
| cells/ | test-cell table, layout drivers of the test cells, the gain cell and the cascoded variant, schematic generators and generated schematics |
| sizing/ | sizing targets and code, and the device tables it generates for the gain cell and the cascoded variant |
| benches/ | ngspice testbenches (op, ac, gm, noise, offset, cmrr, icmr, cosim, decoder), the saturation command of the cascoded variant, the servo, code pins and balance check they share, the XSPICE code register, and in benches/gain_cell_cascode/ the copies for the cascoded variant that benches/cell_benches.tcl writes |
| rtl/ | the code register in Verilog and its Icarus testbench |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| checks/ | the project's own checks: the layout check of guard rings and dummies, the code register check, the symbol check and the model check |
| views/ | the xschem symbol and its testbench schematic |
| lef/ | the LEF, written by `make lef` |
| models/ | the behavioural model (Verilog-A and its ngspice subcircuit), the extracted figures it is fitted to, and its generator |
| tests/ | unit tests, tests/cases/ (own inputs) and tests/faults/ (patches) |
| doc/ | datasheet, cascoded variant with its layout, gain cell layout, code register, primitive reference, sizing method, layout check and design review; doc/figures/ holds the layout pictures and their renderer |

Layouts, extraction output and logs are written under build/ and never committed.
