Design review
=============

The findings below were raised against the plan of the gain cell and its library before any
layout was drawn. Each carries the case that shows it, the change made to the design or its
verification, and the test or run that covers it in this project. A row whose covering test
does not exist yet says so, and its item stays in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - The bench's DC servo can settle on a false operating point without an error. At sf and
       27 C, codes 2 and 3, the inverting input was driven to about 405 V and the printed
       gains were negative. When the DC solve fails, ngspice 45 falls back to a transient
       operating point and exits 0 with the servo unbalanced.
     - high
     - The servo output is limited to 100 mV around the common mode, started by a
       ``.nodeset`` at the common mode, and followed by a balance check (out within 1 mV of x,
       inn within 50 mV of inp) that ends the run with an error and no figure.
     - Every bench and the sizing code's cell run source one copy of the check
       (benches/balance_check.ctl). tests/benches.test runs the op bench with its servo output
       stuck at 400 V, with the output held 1.1 mV above and below x, and with the inputs held
       51 mV apart either way, and each run ends in error with no figure. At 0.9 mV and 49 mV
       the bench passes. The ac, noise, cmrr and offset benches each end in error with the
       servo stuck and with the output 1.1 mV off x. In ``signoff run signoff/filpair.toml``
       the ac bench balanced at all seven corners and eight codes.
   * - R2
     - Pair dummies that share a diffusion with X, the output or the tail node either short
       that node to a rail or leave extra devices that the schematic does not have, so LVS
       fails.
     - high
     - Every matched device has an even number of fingers in each row, so every row ends on
       the source. The pair's dummies have gate and both diffusions on the common source,
       the load's and the tail mirror's on their rail. ``filpair::fet_row`` refuses an odd
       run or a dummy inside a row.
     - Covered for the primitives. In ``signoff run signoff/filpair.toml`` the lvs check
       passes on the three cc_pair, three mirror_load and three tail_mirror test cells with
       their dummies dropped as shorted devices and no extra device. The layout check
       (checks/layout_check.py, ``make check-layout``) finds a dummy at both ends of every
       matched row, and its faults ``guard_ring_removed`` and ``dummies_removed`` are caught.
       On the drawn gain cell, the lvs check of ``signoff run signoff/filpair.toml`` matches
       the extracted netlist with cells/gain_cell.spice uniquely, with the dummies of the pair,
       the load and the tail row dropped as shorted devices, no extra device and no property
       error. ``make check-layout`` passes on gain_cell (14 rows, 5 matched), and the faults
       ``guard_ring_removed_gain_cell`` and ``dummies_removed_gain_cell`` are caught on its
       drawing.
   * - R3
     - No binding row catches the input pair cut to half width. The top gain, bandwidth,
       noise and offset all move but stay inside their limits.
     - high
     - The row-based fault stays in as a listed miss with its figures. A second fault draws
       the pair at half width against an unchanged schematic and is caught by LVS. The
       design is not weakened to catch the first.
     - The row-based entry ``half_width_pair`` halves the device table, so the schematic and
       the layout shrink together. In ``signoff run signoff/filpair.toml`` it is not caught on
       the extracted cell, as expected, because the worst noise rose from 20.2 to
       27.1 nV/rtHz (ss_hot) against the limit of 40. Three attempts on the patched extracted
       cell, made by ``make half-width`` at commit 3f85b0f (doc/half_width.csv and
       doc/half_width.rst), found no binding row past its limit, so the entry stays in
       signoff/pending as out of reach with its best figure (table below). The layout-only
       entry ``half_width_layout`` is caught by the lvs check of gain_cell (M1 and M2 at 16 um
       in the layout against 32 um in the schematic).
   * - R4
     - The sf corner fails the top gain at low supply with the first sizing (20.9 dB at
       -40 C and 1.62 V), because both the pair's headroom terms fall at once.
     - high
     - Second sizing: load fingers 8 a device and an input common mode of 0.85 V. The
       crossings study covers five processes, three temperatures and three supplies.
     - ``make crossings`` at commit c0699fa (doc/crossings.rst) ran the extracted cell at the
       five processes, -40, 27 and 125 C and 1.62, 1.8 and 1.98 V, with ss and ff each against
       both RC corners. The top gain is lowest at sf, -40 C and 1.62 V (34.09 dB against 30),
       and no binding row misses. The project row gain_top_least holds that crossing in
       ``signoff run signoff/filpair.toml``.
   * - R5
     - Cutting the tail mirror's gate line gives a singular matrix, so the fault ends in a
       crash rather than a catch.
     - medium
     - The tail fault cuts the strap from the tail drain to the pair's common source, with
       one entry on gain_top and one on ugb_top.
     - The entries ``tail_open_gain_top`` and ``tail_open_ugb_top`` cut the metal-3 strap in
       the gain cell's drawing and leave the schematic alone, so both rows are judged on the
       extracted netlist. Both are caught in ``signoff run signoff/filpair.toml`` with the servo
       balanced and no run void. The top gain falls to 18.1 to 19.1 dB at five corners and to
       34.0 and 34.3 dB at ss_hot and ff_hot, and the unity-gain frequency to 31 to 547 Hz at
       all seven. The same cut in the schematic had given 14.2 to 16.1 dB and 22 to 25 Hz.
   * - R5a
     - The servo's integrator node had no DC path, so ngspice solved the loop through gmin
       alone. With the tail strap cut, the DC solve failed at some codes and ngspice fell back
       to a transient operating point (tt, code 7: output 0.48 V against 1.18 V at x), which
       the R1 check turned into an error, so the tail faults ended in a void run and no catch.
     - medium
     - A resistor from the integrator node to ground gives the loop a DC solution. Its pole
       and noise lie far below every figure, and the cell's figures did not move. It was
       1 TOhm at first and is 10 GOhm since the extracted cell with a half-width pair failed
       its DC solve with 1 TOhm at ff_cold, sf and ss_hot. By hand, 50 mV at inn needs
       0.55 V on the integrator, which 1 uS into 10 GOhm holds with 55 uV between out and x.
     - In ``signoff run signoff/filpair.toml`` the unchanged cell gave the same figures and
       both tail faults were caught. Going from 1 TOhm to 10 GOhm moved no figure of the
       extracted cell by more than 4e-5 of its value, and every run of the half-width fault
       then balanced.
   * - R6
     - A merged device stands for all of a group's fingers, falls in another model bin and
       draws one mismatch sample, so the planning figures were off.
     - low
     - Every sizing and lambda run simulates one instance a finger at the drawn width, as the
       extracted netlist has them. The test-cell schematics are written the same way.
     - ``cells/schematics.tcl`` writes one instance a finger, and LVS of the cc_pair test
       cells matches them. Every lambda and gain run of ``make sizing`` simulates one instance
       a finger. Its report gives a top gain of 39.83 dB at sf, equal to the finger-level
       gain_top of ``signoff sim signoff/filpair.toml ac --schematic --corner sf``
       (39.831 dB) and so within 0.2 dB. doc/sizing.rst holds the report's figures.
   * - R7
     - ``set rndseed`` in .spiceinit did not repeat mismatch samples in ngspice 45.
     - low
     - The long Monte Carlo study takes its seeds from ``signoff sim --samples``.
     - ``make monte-carlo`` at commit eb4ed96 (doc/monte_carlo.rst) drew 500 samples at tt
       and 200 at each of ss_cold, ff_hot, sf and fs for the offset, and 200 at tt for the top
       gain and the unity-gain frequency. The same study run a second time at that commit into
       build/studies/monte_carlo_repeat, and held to the first by ``scripts/monte_carlo.tcl
       compare``, gave every set the same seeds, every sample the same value and so the same
       sigma (1.23566 mV at tt). Magic's extraction can still move the unity-gain frequency of a
       sample by a few parts in 100,000 from one run to the next, which the comparison allows
       at 1e-3 of the sigma.

Attempts on the half-width pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt ran on a copy of the project at commit 3f85b0f patched with
tests/faults/half_width_pair.patch and built as the fault entry builds it. The figures are in
doc/half_width.csv, and doc/half_width.rst gives the worst figure of every binding row in each
attempt.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - attempt
     - run
     - closest approach to a limit
   * - The fault entry as it is: noise at the top code at the seven corners
     - ``signoff sim signoff/filpair.toml noise`` on the patched extracted cell
     - noise_top 27.14 nV/rtHz at ss_hot against at most 40 (margin 32.1 percent)
   * - Every crossing of the crossings study (five processes, ss and ff against both RC
       corners, -40, 27 and 125 C, 1.62, 1.8 and 1.98 V), every binding row
     - ``tclsh scripts/crossings.tcl run`` in the patched copy
     - gain_top 31.92 dB at sf, -40 C, 1.62 V against at least 30 (margin 6.4 percent), which
       is also the crossing of gain_top_least. ugb_top_least reads 56.72 MHz at ss, 125 C,
       1.62 V against at least 20.
   * - Offset sigma by Monte Carlo at tt
     - ``signoff sim signoff/studies.toml offset --samples 200 --corner tt``
     - 1.710 mV against at most 3 (margin 43.0 percent)

The analysis gives the same answer. The patch leaves the tail current alone, so the output
conductances of the pair and the load stay put to first order, and at a fixed current gm1
falls at most by the square root of two (3.0 dB) when the width is halved, which is the
square-law case, and by less in moderate inversion. The top gain, the unity-gain frequency and
the pair's share of the noise and the offset therefore move by at most that factor. Against
the drawn cell's least figures (doc/crossings.rst and doc/monte_carlo.rst) this bounds the
top gain at 31.1 dB or more (34.09 dB less 3.0 dB), the unity-gain frequency at 52.6 MHz or
more, the noise at 28.6 nV/rtHz or less and the offset sigma at 1.75 mV or less, all inside
their limits. The attempts moved them by less than the bound: the top gain at its least
crossing fell from 34.09 to 31.92 dB (2.2 dB), the unity-gain frequency from 74.44 to
56.72 MHz, the noise from 20.22 to 27.19 nV/rtHz and the tt offset sigma from 1.236 to
1.710 mV. The design is not weakened to catch the fault.

Second review
-------------

A second reading of the plan and the specification, with no simulation, raised the cases
below. Each is checked by the shortest simulation that shows it once the part it concerns is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - case
     - rule taken into the design
     - state
   * - C1
     - The crossings study ran only the shortest bench (op), which prints the supply current
       alone. A cell that loses its gain, noise or bandwidth at sf or fs, hot or cold, would
       pass both sign-off (which runs sf and fs only at 27 C) and the study. The first sizing
       fell to 20.9 dB of top gain at sf, -40 C and 1.62 V while op still balanced, and the
       tail keeps only about 8 mV of saturation margin at fs and -40 C.
     - The crossings study runs the op, ac and noise benches at every crossing and the offset
       samples at sf and fs at -40 and 125 C, and compares every binding figure with its
       limit.
     - ``make crossings`` at commit c0699fa runs the op, ac and noise benches at all 63
       crossings and the offset bench over 30 samples at sf and fs at -40 and 125 C, and
       doc/crossings.rst compares every binding figure with its limit. Nothing misses. The
       least margins are the top gain (34.09 dB at sf, -40 C, 1.62 V) and, relative to its
       limit, the gain step of the stretch row (1.20 dB at fs, 125 C, 1.98 V). fs at -40 C
       keeps its top gain (39.05 dB at 1.62 V).

Review of the first landing
---------------------------

The first landing was run again from a clean clone and its files were read. The defects below
were found, and each is now a test that fails on the defect.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - repair
     - covering test
   * - L1
     - CI never ran the generators, so a committed schematic edited by hand (the four XMS2
       lines at l=3 instead of 4) still passed every test.
     - ``make test`` first runs the sizing and both schematic generators into
       build/generated and fails on any committed generated file that differs, naming the
       file and line. The datasheet tables are held to the sign-off run in the same way.
     - tests/generated.test, which runs ``make check-generated`` on a copy with the XMS2
       lines edited
   * - L2
     - The datasheet table test gave every row the same value at every corner, so a reversed
       corner lookup passed.
     - Every made-up value names its row and corner (or code and corner), and the test
       asserts each position.
     - tests/datasheet.test, rows-at-corners and gains-at-codes
   * - L3
     - The table generator split values.csv on commas, recomputed the offset sigma itself and
       took any sample folders it found.
     - values.csv is read as CSV with quoted fields, the sigma comes from the sign-off's
       report, and a sample count other than the row's stops the generator.
     - tests/datasheet.test, the quoted-field, report and sample-count cases
   * - L4
     - The schematic generator's refusals, the noise bench's off-grid check and the balance
       check outside the op bench had no test.
     - The benches share one balance check, which each of them calls.
     - tests/schematics.test (table cases) and tests/benches.test (balance and noise cases)
   * - L5
     - An option given without a value was refused without naming it.
     - The message names the option.
     - tests/params.test
   * - L6
     - Every bench spelled out the kit's install folder.
     - The benches load the kit through ``$PDK_ROOT``, and ``make bench-NAME`` runs one on
       its own.
     - tests/benches.test, bench-on-its-own and bench-no-kit


Drawn gain cell
---------------

Drawing the gain cell and signing it off after extraction turned up the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - id
     - case
     - repair
     - covering test
   * - G1
     - Magic's resistance extraction wires a net's pieces in another order from one run to
       the next, so the extracted figures move by up to 3 parts in 100,000. The datasheet
       check compared text and failed on a clean clone (ugb_top at ff_hot printed 77.61
       against the committed 77.6).
     - ``make check-datasheet`` allows one unit in each figure's last printed digit and
       nothing more. Every word, every other number and the line count must still agree.
     - tests/generated.test, the digit cases (one unit either way taken, two units either way
       refused, a word, a cell or a line more refused)
   * - G2
     - The datasheet generator looked up the offset sigma as ``spec.offset_sigma.<netlist>``,
       which exists only for a row held to the schematic, so it could not read a sign-off run
       of the extracted cell.
     - The extracted sigma is read from ``spec.offset_sigma``, and the schematic's from its
       own ``signoff sim`` run.
     - tests/datasheet.test, the report cases
   * - G3
     - Magic's ``gds write`` prints an error and carries on when it cannot open the file, so a
       build into a missing folder exited 0 with no GDS.
     - Both layout scripts check that the file was written and exit 1 when it was not.
     - tests/gain_cell.test, build-unwritable
   * - G4
     - A device table that the primitives draw but the floorplan cannot place (a tail row
       shorter than the cell's axis, or too narrow to pass x under its buses) was refused only
       after most of the cell was painted.
     - The cell is placed once without painting, and a failure there names the table before
       the first shape.
     - tests/gain_cell.test, the place cases

Review of the views and studies
-------------------------------

The gain cell's views, crossings, long Monte Carlo and datasheet were read again before the
second release reuses their scripts. The defects below were found, and each is now a test that
fails on the defect or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - id
     - case
     - severity
     - repair
     - covering test or run
   * - V1
     - The Monte Carlo study stopped when ``signoff sim`` exited non-zero, so a study in which a
       sampled row missed its limit ended without a CSV or a table. The amplifier's study will
       hold an offset row judged at 1 mV, where a miss is possible.
     - medium
     - Every set's exit status is kept beside its log. A set that exits 1 with a row reported
       missed is collected like any other, each sample past a row that every sample must hold
       is named in doc/monte_carlo.rst with its seed, corner, figure, value and limit, every
       row that ``signoff sim`` reports missed is listed, and the study exits non-zero after
       writing both files. ``signoff sim`` and the samples must agree on which of those rows
       missed. A sample without its figure, a garbled figure or a crashed run still stops the
       study with its log named.
     - tests/monte_carlo.test, the miss cases: a sample one unit in its last digit past a max
       and under a min (written, named, exit 1), the same samples one unit inside (exit 0), two
       misses counted, a row missed without mismatch, disagreement either way, exit 1 with
       every row met, exit 2, a failed run and an unread line
   * - V2
     - The input-range study stopped at any non-zero exit of ``signoff sim``, while the crossings
       study took exit 1 when a row reported a miss.
     - low
     - The three studies read ``signoff sim``'s output with one reader (scripts/sim_log.tcl),
       which takes exit 1 only with a missed row.
     - tests/input_range.test, run-missed-row, run-exit-without-miss and run-exit-two
   * - V3
     - The pending row of the half-width pair rested on the fault entry alone. The
       specification lets a row stand at a release only when analysis and three recorded
       attempts show it out of reach.
     - medium
     - ``make half-width`` runs the fault entry's row, every crossing and 200 offset samples on
       a patched copy, writes doc/half_width.csv with the commit it ran at, and
       doc/half_width.rst from it. The attempts are tabled above, under R3.
     - ``make half-width`` at commit 3f85b0f. No attempt catches the fault, and the nearest
       approach is gain_top at 31.92 dB against 30 at sf, -40 C, 1.62 V. tests/half_width.test
       holds the script's reading of the run folders and of its CSV, and its tables. Its cases
       found two defects, now repaired: a record's unit was not compared with its row's, and a
       run folder naming build itself passed the guard and was emptied.
   * - V4
     - The TOML reader of the table scripts passed over lines it could not read outside the
       section asked for, so a garbled line in another section of signoff/filpair.toml went
       unnoticed.
     - low
     - Every line of the file is read or refused with the file and line, and an array over
       several lines (the cells of [library]) is read whole.
     - tests/tables.test, the refuse cases in a section not asked for and the committed files
   * - V5
     - The sizing code's corner reader had the same defect as V4: outside a [[corner]] table it
       passed over every line, so a garbled row of the limits file did not stop the sizing.
     - low
     - Every line is read as a header or a key and value wherever it stands, and one that cannot
       be read fails with the file and line.
     - tests/sizing.test, corners-garbled-elsewhere, corners-garbled-value-elsewhere and
       corners-all-limits (the three limits files of the project, seven corners each)
   * - V6
     - Four studies each ran ``signoff sim`` and kept its exit status with a copy of the same
       code, and the half-width study's reader did not compare a record's unit with its row's.
     - low
     - One procedure in scripts/sim_log.tcl runs a command into its log and keeps its status;
       a unit other than the row's is refused with the line.
     - tests/sim_log.test (exit 0, 1 and 3 kept, a command that cannot start and a killed one
       fail); tests/half_width.test, refuse-unit

Second release
--------------

The plan of the second release (the cascoded variant and the amplifier) was read against its
two limits files with schematic-level planning runs, and the five findings below were raised.
Each names the test or run of this project that covers it, or says that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - case
     - severity
     - change to the plan
     - covering test or run
   * - S1
     - The amplifier's falling slew misses 10 V/us with M7 at about 200 uA.
     - high
     - M7 carries about 300 uA or more, and the step bench uses two 100 kOhm resistors.
     - Not covered yet. The amplifier and its step bench are not built, and the slew_rate row
       stands in signoff/pending under deliverable:driver.
   * - S2
     - The amplifier's systematic offset is not near zero at every code, because the gain
       cell's output sits 10 to 14 mV below x.
     - medium
     - Offset rows judged at the top code, the offset without mismatch printed for every code,
       and M7's current set from a replica of the tail's half current.
     - Not covered yet (deliverable:driver).
   * - S3
     - An opened tail on the variant voids the ac run instead of failing a row, because the
       unity-gain measure finds no crossing.
     - high
     - The ac bench prints ``ugb_top_mhz = 0`` when the gain is below 0 dB at every frequency,
       and only then.
     - The bench rule: tests/benches.test, ugb-below-unity and ugb-just-below (0 printed, run
       kept), ugb-just-above (a crossing measured), ugb-sweep-short, ugb-measure-garbled and
       the two ugb-peak-garbled cases (run void). The variant's tail faults tail_open_gain_top
       and tail_open_ugb_top of ``signoff run signoff/filpair_cascode.toml`` are caught on the
       extracted netlist (about -99 dB at every code, ugb_top_mhz 0). No servo can balance a
       stage without gain, so the variant's ac copy prints its balance for the project rows
       balance_output and balance_inputs instead of stopping (doc/cascode.rst, Faults), held
       by the balance-figures and balance-worst cases of tests/benches.test.
   * - S4
     - The planned cascode-bias and Miller-path faults leave a net floating and void the run.
     - high
     - The cascode fault ties the PMOS cascode gates to vdd, and the Miller fault cuts the wire
       from the gain cell's output to the nulling device.
     - The cascode fault: cascode_gates_vdd of ``signoff run signoff/filpair_cascode.toml``,
       caught by gain_top on the extracted netlist (-68 dB at tt), with the run kept by the
       same balance rows as S3. The Miller fault is not covered yet (deliverable:driver).
   * - S5
     - A PMOS cascode gate at vdd less 1.45 V leaves the folded sources in triode at the cold
       slow corners.
     - medium
     - The PMOS cascode gates are tied to vss, and MP1 and MP2 are sized from their current at
       their own Vds.
     - On the schematic: the saturation row of signoff/filpair_cascode.toml (least Vds less
       Vdsat of every device meant to be saturated, at least 0 V) at the seven corners, and
       the op bench at the 45 crossings (doc/cascode.rst, least 0.013 V, on MT, at commit
       f96865d before the cascodes and the mirror took four fingers). After extraction: the
       same row at the seven corners, now printed by the saturation bench, which finds every
       device of the extracted netlist by its nets (least 0.018 V, on MT at fs, in
       doc/cascode_tables.rst). The crossings have not been run on the extracted cell.
