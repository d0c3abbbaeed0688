Gain cell layout
================

The gain cell is drawn flat in one Magic cell by ``filpair::gain_cell`` (lib/filpair/gain_cell.tcl)
from the four primitives of the library. Every width, length and finger count is read from
sizing/device_table.txt, the table from which cells/gain_cell.spice is generated, so the layout
and the schematic cannot disagree on a size without the table itself changing.

``make build/gds/gain_cell.gds`` runs cells/gain_cell_layout.tcl in Magic and writes the GDS.
``make`` builds it with the test cells. The variables TABLE and CELL of cells/gain_cell_layout.tcl
draw another table under another cell name, and DRAW=gain_cell_cascode draws the cascoded
variant by ``filpair::gain_cell_cascode`` instead (doc/cascode.rst).

.. image:: figures/gain_cell_layout.png
   :width: 100%

The picture is rendered from the built GDS by doc/figures/render_layout.py, which runs under
$PYTHON_EXE with the klayout Python module and the kit's layer colours (``make layout-picture``).

Device table
------------

The layout and the schematic generator (cells/gain_cell_schematic.tcl) share one check of the
table, ``filpair::check_device_table`` in lib/filpair/device_table.tcl, and the generator then
places the cell once without painting, so the two accept exactly the same tables. A table that
is missing, empty or garbled, or that breaks a row below, stops the build with a message that
names the file, the line and the field (``M3 l must be a decimal number of um, got "Inf"``),
and no GDS or netlist is written.

Every device is listed once, with the role and model below, and with a width and a length
written as plain decimals on the 5 nm grid.

====== ========= ========= ============ ========== ===================
device role      model     W (um)       L (um)     fingers
====== ========= ========= ============ ========== ===================
M1, M2 pair      nfet_01v8 0.42 to 8    0.15 to 2  4 to 16, steps of 4
M3, M4 load      pfet_01v8 0.42 to 8    0.15 to 2  4 to 16, steps of 4
MB     reference nfet_01v8 0.42 to 6    0.15 to 2  2
MT     tail      nfet_01v8 0.42 to 6    0.15 to 2  8 to 32, steps of 4
MS0    switch    nfet_01v8 0.42 to 2    0.15 to 5  1
MS1    switch    nfet_01v8 0.42 to 2    0.15 to 5  2
MS2    switch    nfet_01v8 0.42 to 2    0.15 to 5  4
MN     inverter  nfet_01v8 0.42 to 2    0.15 to 1  1
MP     inverter  pfet_01v8 0.42 to 2    0.15 to 1  1
====== ========= ========= ============ ========== ===================

M2 must equal M1 and M4 must equal M3 in model, width, length and fingers, because each pair is
drawn as one matched group. MB shares MT's width and length in the tail row, MS1 and MS2 share
MS0's, and MP shares MN's length. The floorplan is built to place every table in the range, and
"Placement of other tables" gives the tables that CI draws and the score of a random draw.

Floorplan
---------

Places and lengths in this document are those of the drawing that ``make
build/gds/gain_cell.gds`` makes from the committed device table, in um, with the lower-left
corner of the rings at the origin. The tail mirror and the switch bank share the bottom band,
and the cell's vertical axis runs through its middle. The pair and the load are centred on the
axis, one above the other. Other tables are placed by the rules of Placement of other tables.

============== ============================ ===================== ===========================
block          primitive                    place (um, x by y)    ring
============== ============================ ===================== ===========================
load M3, M4    mirror_load, 8 fingers each  22.85 to 38.26 by     n+ ring in its own n-well
                                            23.67 to 43.71
pair M1, M2    cc_pair, 8 fingers each      22.85 to 38.26 by     p+ ring
                                            10.31 to 22.17
tail MB, MT    tail_mirror, ratio 10        0 to 33.50 by         p+ ring
                                            0 to 6.83
switches and   switch_bank, 3 bits          34.50 to 61.11 by     p+ ring around the switches
inverters                                   0 to 13.78            and the NMOS halves, n+ ring
                                                                  around the PMOS halves
============== ============================ ===================== ===========================

The rings drawn span 61.11 um by 43.71 um. The sign-off's bounding box, which also holds the
n-well and implant margins around the rings, is 2,700.8 um2 (``signoff run
signoff/filpair.toml``, figure gain_cell.area_um2), against the stretch limit of 10,000 um2.

The plan put the load and the PMOS halves of the inverters in one n-well, and the tail mirror,
the switches and the NMOS halves of the inverters in one p+ ring. Here every primitive keeps
the ring that it was signed off with as a test cell, so the inverters' PMOS devices have an
n-well and n+ ring of their own, and the tail mirror and the switch bank sit in two p+ rings
side by side. The layout check then finds a closed ring around every row, and no primitive is
drawn differently in the cell than in its test cell.

Matching
--------

The pair is drawn as two rows, AABBBBAA over BBAAAABB, so M1 and M2 share one centroid on the
cell's axis. A dummy at each end of each row has its gate and both diffusions on the common
source, and LVS drops it as a shorted device. The load is drawn in the same order with its
dummies on vdd, and the tail row holds MB's two fingers at its centre with ten of MT's fingers
on each side.

The pair and the load have the same finger length and count, so their rows have the same
pitch and width, and their drain straps fall on the same two columns, 6.8 um left and right of
the axis. Net x (drain of M1 and M3) and net out (drain of M2 and M4) run up these columns as
two metal-3 risers, each 0.33 um wide and 31.92 um long, that are mirror images about the
axis. The inputs enter the pair's gate straps on metal 2 from the left edge (inp) and the
right edge (inn), level with the middle of the pair's upper row, and the two wires are mirror
images about the axis as well.

The tail current enters the pair's common source at the axis. A metal-3 strap rises from the
middle of MT's drain bus to a via stack on the pair's source bus between the two rows, so
the current divides between the A and B fingers over equal paths.

The switches tap x and out from the bottom ends of the two risers. Net x drops 6.3 um further
on metal 3 and crosses to the switches' common source on metal 2 (12.2 um), below the tail
row's drain buses. Net out drops 3.3 um and joins the switches' drain strap with a 2 um
metal-3 jog. The two taps are not mirrored, because the switch bank has both of its terminals
on one side. They carry no current when the stage is balanced, so the difference adds
capacitance to x and out but no offset. The extracted wiring capacitance of the whole cell is
197 fF (``signoff run signoff/filpair.toml``, figure gain_cell.wiring_fF), small beside the
1 pF load on out and the load's gate capacitance on x.

Supplies and substrate
----------------------

Every p+ tap is on vss, so the substrate has one tie. The three p+ rings (pair, tail mirror and
switch bank) are joined on metal 1: the tail and switch rings along their bottom sides, and
the pair's ring by a strap down each side to the ring below it. The load's n+ ring is joined to
the inverters' n+ ring by a metal-1 wire from the load ring's lower right corner across to the
right and down onto the inverters' ring.

Ports
-----

Every port is labelled in the top cell, in the schematic's order, on the metal that reaches
the cell's edge. The inner nets x and tail carry labels in the top cell as well (on the x riser
and on the tail strap), so ``v(xdut.x)`` and ``v(xdut.tail)`` name the same nodes on the
extracted netlist as on the schematic.

====== ====== ============ =========================================================
port   layer  edge         place (um)
====== ====== ============ =========================================================
inp    met2   left         y 18.375 to 18.655
inn    met2   right        y 18.375 to 18.655
out    met2   right        y 33.55 to 33.83, level with the load's source channel
ibias  met2   left         y 5.79 to 6.07, along MB's drain bus
code0  met3   bottom       x 54.955 to 55.285
code1  met3   bottom       x 56.985 to 57.315
code2  met3   bottom       x 59.015 to 59.345
vdd    met1   top          the load's n+ ring, x 22.85 to 38.26
vss    met1   bottom       the tail mirror's p+ ring, x 0 to 33.495
====== ====== ============ =========================================================

Placement of other tables
-------------------------

Every block is placed from its size by the rules below, and none of them moves a block of the
committed drawing.

* The axis starts at the middle of the bottom band. Where that lies past MT's drain bus, or
  closer than m3.2 to the tail row's own metal-3 strap, the axis is moved back over the bus, so
  the tail strap still rises straight.
* The tail mirror is raised until its drain buses clear the metal-2 crossing of x, which runs
  between the first two switch rows.
* The pair sits one row gap over the taller of the tail mirror and the switch bank's p+ ring.
  When it comes within 1.27 um (nwell.2a) of the inverters' n+ ring from the side, it sits over
  that ring instead. The load sits one row gap over the pair, and clears the inverters' n-well
  by 1.27 um in the same way.
* The cell is then widened on one side until the axis is at its middle, so the input wires stay
  mirror images.
* When the drain straps of the pair and the load are not in line, each riser turns under the
  load's ring on a metal-3 jog 0.33 um tall and rises in the load's column from there. Straps
  0.33 to 0.63 um apart would otherwise run side by side closer than m3.2.
* Net out drops straight onto the switch rows when its riser lies over them, at least m3.2 left
  of the first code line, as in the committed drawing. Otherwise it turns in the middle of the
  row gap under the pair, and the switches' drain strap rises to meet it.
* The pair's ring is tied down on its left side to the tail mirror's ring. On its right side it
  is tied to the switch bank's p+ ring where that ring lies below, 1.27 um clear of the
  inverters' n-well, and to the tail mirror's ring otherwise.
* The vdd wire drops at the middle of the inverters' n+ ring, or 1.27 um right of the pair where
  the pair reaches further. A drop past the ring's right end runs back to it along the ring's
  top side.

Six tables in tests/cases are drawn and signed off for DRC and LVS with the committed cell, as
extra cells of the sign-off's library list. Their schematics are generated from the tables with
the cell's name as the subcircuit's (``make table-schematics``), and ``make check-generated``
holds the committed copies.

======================= =====================================================================
cell                    table
======================= =====================================================================
gain_cell_pair_smallest every device at its least width and length, M1 to M4 with 4 fingers
                        and MT with 8
gain_cell_pair_largest  every device at its greatest width and length, M1 to M4 with 16
                        fingers and MT with 32
gain_cell_load_wider    pair 1 um by 0.5 um with 4 fingers under a load 8 um by 1 um with 16
gain_cell_load_narrower pair 8 um by 2 um with 16 fingers under a load 0.42 um by 0.15 um with
                        4, on a tail row of 8 fingers 0.42 um wide
gain_cell_tail_tallest  MB and MT 6 um wide, MT with 32 fingers
gain_cell_straps_near   the pair's and the load's drain straps 0.52 um apart, joined by the jog
                        under the load
======================= =====================================================================

``make gain-cell-score`` draws 200 tables at random over the range, with a fixed seed, places
each under the unit tests' stub of Magic and prints how many are placed, with the reason for
each refusal. The count is a score and fails nothing. At commit 7aef77e it placed 200 of 200
(seed 18). The stub paints nothing, so the score says nothing of DRC or LVS, which only the six
tables above are held to.

Faults drawn on the cell
------------------------

The layout is the target of four planted faults in signoff/filpair.toml, each a patch in
tests/faults/ applied to a copy of the project.

============================ ======================================== =======================
fault                        patch                                    caught by
============================ ======================================== =======================
tail_open_gain_top,          the tail strap is cut at its middle, and spec rows gain_top and
tail_open_ugb_top            the schematic is unchanged               ugb_top, on the
                                                                      extracted netlist
half_width_layout            the pair is drawn with 2 um fingers, and lvs of gain_cell
                             the schematic keeps 4 um
guard_ring_removed_gain_cell the pair is drawn without its p+ ring    the layout check
dummies_removed_gain_cell    the pair's rows are drawn without        the layout check
                             dummies
============================ ======================================== =======================
