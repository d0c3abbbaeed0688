Layout check
============

``checks/layout_check.py`` is the project's own check of guard rings and dummies. It reads one
cell from a GDS file, finds every transistor and the nets of its terminals, groups the
transistors into rows, and requires a closed guard ring of the right type around every row and
a dummy at both ends of every matched row. DRC and LVS do not see either of these, because a
missing dummy or an open ring is still a legal and consistent layout.

Running the check
-----------------

The check needs the ``klayout.db`` module, which the Python of ``$PYTHON_EXE`` has::

    $PYTHON_EXE checks/layout_check.py [--rows] GDS [CELL]

``CELL`` may be left out when the file has exactly one top cell. ``--rows`` prints one line for
every row before the result, with its type, position, device count, whether it is matched, and
its gates from left to right (``d`` for a dummy and a letter for each gate net, lettered in
order of first appearance over the cell).

``make check-layout`` builds the transistor test cells of ``cells/test_cells.tcl`` and the gain
cell, runs the check on the GDS of each, and fails if any of them fails. The capacitor cells
(``mim_cap_*``) are left out, because they hold no transistor and the check would refuse them.
``make test`` runs it after the unit tests and before sign-off. The gain cell passes with 14
rows, of which the pair's, the load's and the tail mirror's 5 are matched. The cascoded cell
(``make check-layout`` at commit f91d332) passes with 60 rows, of which 10 are matched (the pair's, the sources', the mirror's and the
tail mirror's rows and the three rows of shunt strings). Its many unmatched rows are the decoder's
and the bias devices' single-transistor islands and the cascodes' islands, each with one device.

Two planted faults of signoff/filpair.toml remove the pair's guard ring and the pair's dummies
in the library, so both the cc_pair test cells and the gain cell lose them. Each has an entry
whose expected text names a test cell's problem and one (``guard_ring_removed_gain_cell``,
``dummies_removed_gain_cell``) whose text names the gain cell's upper pair row, so the check is
shown to catch both faults on the gain cell's own drawing. signoff/filpair_cascode.toml has
two more entries of the same patches whose texts name the cascoded cell's upper pair row, and
they run the check on that cell alone (``make check-layout
CHECKED=build/gds/gain_cell_cascode.gds``).

=========== =================================================================================
exit status meaning
=========== =================================================================================
0           the cell passes, and one line ``layout check: CELL: pass (N rows, M matched)`` is
            printed
1           the cell was read and checked, and at least one problem was found; one line is
            printed for each
2           the check could not run (bad arguments, a missing or unreadable file, no such
            cell, no transistor, or an internal error); one line says why
=========== =================================================================================

Layers
------

Shapes are read from the cell and all its subcells, flattened. Label and pin datatypes are not
read.

============ ======== ==================================================
layer        GDS      use
============ ======== ==================================================
diff         65/20    transistor diffusion
tap          65/44    guard ring
poly         66/20    gates
licon        66/44    connects diff, poly and li
li1          67/20    conductor
mcon         67/44    connects li1 and met1
met1         68/20    conductor
via          68/44    connects met1 and met2
met2         69/20    conductor
via2         69/44    connects met2 and met3
met3         70/20    conductor
via3         70/44    connects met3 and met4
met4         71/20    conductor
nwell        64/20    tells PMOS rows and n+ rings from the rest
nsdm         93/44    n+ implant
psdm         94/20    p+ implant
============ ======== ==================================================

Definitions
-----------

A transistor is a piece of poly over diff. The diffusion outside the gates is split by the
gates into pieces, and a transistor's source and drain are the two pieces that touch its gate.
Nets are found by connectivity through poly, licon, li1, mcon, met1, via, met2, via2, met3, via3
and met4, with the source and drain pieces joined to li1 through licon. The tap is not part of
the connectivity.

A row is the set of transistors on one connected diffusion island. A row whose diffusion lies
entirely outside the n-well is an NMOS row, and one entirely inside is a PMOS row. The ends of a
row are its left and right transistors. When the gates of a row are spread further in y than in
x, the row runs upward and its ends are called bottom and top.

A dummy is a transistor whose gate, source and drain are on one net. A row is matched when its
other transistors have at least two different gate nets or at least two different drain nets.
Source and drain are interchangeable, so two transistors are taken to have different drains
when their pairs of source and drain nets differ. A common-centroid pair row (``dAABBBBAAd``) is
matched by its gates, and a mirror row with one gate and two drains (``dTTBBTTd``) by its
drains. A row of one device, such as an inverter transistor or one bit's switch, is not.

A guard ring is a closed ring of tap. For a p+ ring the ring is tap under psdm outside the
n-well, and for an n+ ring it is tap under nsdm inside the n-well. The ring is closed when the
merged shape has a hole, and it encloses a row when the row's whole diffusion lies in that
hole. Shapes that meet only at a corner are not joined, and a gap of one 5 nm grid step opens
the ring.

Rules
-----

Every row must meet these rules:

* An NMOS row is enclosed by a closed p+ ring, and a PMOS row by a closed n+ ring. Metal or
  local interconnect that runs across a gap in the tap does not close the ring.
* The diffusion of an NMOS row is all under nsdm, and that of a PMOS row all under psdm.
* The diffusion does not cross the n-well edge.
* Every gate splits its diffusion into exactly two pieces.
* A matched row has a dummy at each end.

A cell with no transistor cannot be checked, so it fails.

Messages
--------

Every problem is printed on its own line as ``layout check: CELL: ROW: PROBLEM``. The row is
named by its type, the lower-left corner of its diffusion in um and its device count, for
example ``NMOS row at (-0.145, 0) um, 10 devices``. A row that crosses the n-well edge is named
``mixed``.

=================================================================== =========================================
problem                                                             cause
=================================================================== =========================================
``no closed p+ guard ring around it``                               NMOS row without an enclosing p+ ring
``no closed n+ guard ring around it``                               PMOS row without an enclosing n+ ring
``... (only a closed n+ ring)``                                     added when a ring of the other type
                                                                    encloses the row
``matched row has no dummy at its left end``                        the leftmost transistor of a matched row
                                                                    is not a dummy (also ``right``, and
                                                                    ``bottom`` or ``top`` for an upward row)
``diffusion crosses the n-well edge``                               the row is partly inside the n-well
``diffusion is not all under nsdm``                                 NMOS row with part of its diffusion
                                                                    outside nsdm (``psdm`` for PMOS)
``gate at (X, Y) um does not split its diffusion in two``           a gate touches one or more than two
                                                                    diffusion pieces
=================================================================== =========================================

When the check cannot run, it prints one of these and exits with status 2:

======================================================== ================================================
message                                                  cause
======================================================== ================================================
``FILE: no such file``                                   the GDS file does not exist
``FILE: not a GDS file``                                 the file does not start with a GDS header
``FILE: cannot be read: ...``                            KLayout failed to read it, for example when it is
                                                         cut short
``FILE: no cell named CELL``                             the named cell is not in the file
``FILE: N top cells (...), name the one to check``       no cell was named and the file has no single top
``CELL: no transistor (poly over diffusion)``            nothing to check
``usage: ...``                                           wrong arguments
``the klayout module cannot be loaded``                  the Python used has no ``klayout.db``
``internal error: ...``                                  the check itself failed
======================================================== ================================================

Tests
-----

``tests/layout_check.test`` draws small cells with Magic from the scripts in ``tests/cases/``,
which paint with the primitive library and then damage the result with Magic's ``erase`` and
``paint``. Each script takes its cell name, output file and variant from environment variables,
names the variable that is missing or wrong, and writes into build/tests/layout_check/.

The cases are the smallest input pair as drawn (it must pass), the pair with one ring side
erased, with a 5 nm cut in the tap of one ring side (each side in turn) and with the tap of one
ring corner erased (each corner in turn), the pair without one dummy (each end of each row, and
two of them turned to run upward), single rows of one device, of two gates and of one gate with
two drains, rows in rings of both types, a ring beside its row, an n-well over half a row, a
gate that stops inside its diffusion and a ring with no transistor. Missing, empty, text and
truncated files, an unknown cell name, two top cells, wrong arguments and a Python without
KLayout must fail. The test then runs ``make layouts`` and requires every transistor test cell
to pass and every capacitor cell to be refused with status 2 for having no transistor.

The rows of ``cc_pair_w4_l1_f8`` are also compared with the expected ones. Eight fingers give
the rows ``dAABBBBAAd`` and ``dBBAAAABBd``, ten transistors each on one diffusion with two gate
nets, so the cell has two rows and both are matched. The diffusion starts 0.145 um left of the
first contact column (half the 0.17 um contact and its 0.06 um enclosure), and the lower row
lies 0.55 um of channel and 4 um of width below the upper one. The test requires exactly these
rows at (-0.145, 0) um and (-0.145, -4.55) um and the result ``pass (2 rows, 2 matched)``.

Limitations
-----------

The tap is not part of the connectivity, so a dummy that reaches its net only through the
substrate or well is not recognised as one. Rows are found by diffusion islands, so two rows
that share one diffusion are one row, and a row that is split into islands is several rows.
The ring must enclose the diffusion only, and poly and metal may leave the hole.
