# filpair

filpair is a variable-gain transconductance stage for the SKY130 1.8 V devices, together with
the Magic Tcl primitive library it is drawn from. The gain cell is an NMOS differential pair with
a PMOS current-mirror load and an NMOS tail mirror that copies a 10 uA reference into a 100 uA
tail. A 3-bit code switches binary-weighted NMOS shunts between the mirror's diode node and the
output, which sets the gain from code 0 (lowest) to code 7 (the plain five-transistor stage).
The limits that the cell must meet are in signoff/filpair.limits.toml.

The gain cell's schematic (cells/gain_cell.spice) is generated from the device table and
simulated by the testbenches at the seven corners of the specification. doc/datasheet.rst gives
the results.

The primitive library (lib/filpair) paints its own geometry in Magic. Each procedure checks its
parameters, draws, and returns the bounding box and pin shapes. doc/primitives.rst describes
them.

## Set-up

A machine with Magic 8.3, netgen, ngspice 45, KLayout, the sky130A kit under `$PDK_ROOT` and the
`signoff` command is needed. `signoff` is the project's sign-off tool: only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in
signoff/pending with its reason.

    make          # builds every layout and netlist from source and prints the sizing report
    make test     # unit tests, the layout check, then signoff run signoff/filpair.toml

## Layout

| folder | contents |
| --- | --- |
| lib/filpair/ | primitive library (Tcl package for Magic) |
| cells/ | test-cell table, layout driver, schematic generators and generated schematics |
| sizing/ | sizing targets and code, and the device table it generates |
| benches/ | ngspice testbenches (op, ac, noise, offset, cmrr) and the servo fixture they share |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| checks/ | the project's own layout check of guard rings and dummies |
| tests/ | unit tests, tests/cases/ (own inputs), tests/fixtures/ (taken from elsewhere), tests/faults/ (patches) |
| doc/ | datasheet, primitive reference, sizing method, layout check and design review |

Layouts, extraction output and logs are written under build/ and never committed.
