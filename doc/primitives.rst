Primitive library
=================

The ``filpair`` package draws every device of the gain cell from paint in Magic 8.3 with the
sky130A technology. No kit generator is called. Each primitive is a small family of procedures:
a defaults list, a parameter check that raises a Tcl error naming the parameter before anything
is painted, and a draw procedure that paints into the current edit cell and returns a dict.

Load it with::

    lappend auto_path lib
    package require filpair

Every procedure takes ``-name value`` options. Lengths are in um on the 5 nm grid. Rectangles
in the returned dict are ``{x0 y0 x1 y1}`` in um, in the cell's coordinates. Rule values live
in ``lib/filpair/rules.tcl`` under their names in the SKY130 design-rule manual (for example
``licon.11`` for the spacing from a diffusion contact to a gate).

Common checks
-------------

Every length option (a width, a length, a ring's width or gap, a position or a box corner) must
be a finite number on the 5 nm grid. A length off the grid is refused rather than snapped,
because the layout would draw the snapped value while a schematic written from the same options
carries the value as given, and LVS then fails. Counts are whole decimal numbers, so ``010``
and ``0x10`` are refused. The returned dict gives every size in the layout's own form, and
``-w 4.0`` comes back as ``4``.

Each option is held between the bounds below, and the error names the option and the bound
(for example ``filpair::cc_pair: parameter fingers must be at most 64, got 68``).

============ ================================ ========== ==========
option       primitives                       least      largest
============ ================================ ========== ==========
w            fet_row, cc_pair, mirror_load,   0.42 um    10 um
             source_pair, tail_mirror,
             bias_rows
w            switch_bank                      0.42 um    2 um
l            fet_row, cc_pair, mirror_load,   0.15 um    10 um
             source_pair, tail_mirror,
             switch_bank, bias_rows
wn, wp       switch_bank                      0.42 um    10 um
linv         switch_bank                      0.15 um    2 um
fingers      cc_pair, mirror_load,            4          64
             source_pair
fingers      bias_rows                        1          64
devices      bias_rows                        1          8
ratio        tail_mirror                      2          32
dummies      cc_pair, mirror_load,            1          4
             source_pair, tail_mirror
bits         switch_bank                      1          4
pattern      fet_row                          1 gate     100 gates
w, l         mim_cap                          1 um       100 um
width        guard_ring                       0.29 um    2 um
ring_width   cc_pair, mirror_load,            0.29 um    2 um
             source_pair, tail_mirror,
             switch_bank, bias_rows,
             gain_cell
ring_gap     cc_pair, mirror_load,            0.3 um     2 um
             source_pair, tail_mirror,
             switch_bank, bias_rows,
             gain_cell
x, y         every primitive but guard_ring   -10000 um  10000 um
box          guard_ring                       -10000 um  10000 um
============ ================================ ========== ==========

The least width is the smallest that the kit's nfet_01v8 and pfet_01v8 models bin. The bounds
on x and y apply to the position given, and the rows and rings drawn from it may reach past
them.

The primitives tap the substrate and the n-well only through their rings, so the largest
widths and ring gaps are chosen to keep every diffusion within 15 um of a ring's contact row
(LU.2 and LU.3). The pair and the load come closest. The inner edge of each row lies W, about
1 um of gate and drain buses, the ring gap and half the ring width from the contacts, which is
13.9 um at the bounds. The switch bank stacks its switch rows above the inverters' NMOS in one
ring, which holds the unit switch to 2 um. An inverter longer than 2 um would turn the
inverters' source ties into wide metal 1 where they meet a 2 um ring, and met1.3b would then
require 0.28 um to the gate straps beside them. The largest of each primitive, with a 2 um ring
at a 2 um gap, and a 100 by 100 um capacitor are test cells of the library (the ``_max`` cells
in cells/test_cells.tcl), so ``make test`` signs them off for DRC, LVS and extraction.

A missing required option, an unknown option, an option given twice or without a value, a
value with no option name in front of it, or a number that is not finite (``NaN``, ``Inf``) is
an error as well, and the message names the option or value at fault (for example
``filpair::cc_pair: option -fingers has no value``).

filpair::fet_row
----------------

One horizontal diffusion row of vertical gates with shared source and drain diffusions.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
type        required   ``n`` (ndiff in the substrate) or ``p`` (pdiff, n-well drawn by
                       the caller)
w, l        required   finger width and length
pattern     required   finger order with one character a gate. A capital letter names a
                       device and ``d`` is a dummy. Dummies stand only at the ends, as in
                       ``dAABBBBAAd``
x, y        0          lower-left corner of the first contact column's diffusion row
gates       top        side to which the gates are taken out (``bottom`` mirrors the row)
gate_nets   empty      pairs of a letter and a gate bus name that put several letters on one
                       gate bus (``{A g B g}``)
even        1          ``0`` allows one device with any finger count and no dummies
=========== ========== ==================================================================

Every run of equal letters must have an even length unless ``even`` is 0. The diffusions then
alternate between the common source and the drains so that every run starts and ends on the
source, and the outer diffusions of a dummy are also on the source. A dummy has its gate on the
source net too, so it has gate, source and drain on one net and LVS drops it.

The row is drawn with a contact column on every diffusion (licon, li, mcon and a 0.26 um metal-1
strip). The contacted pitch is L + 0.28 um. On the source side, opposite the gates, a
local-interconnect bus joins the source columns and the dummies' poly bars, and a metal-1 bus
runs over it. On the gate side, each letter has its own poly bar over each of its runs with
poly contacts between the fingers, and its own local-interconnect bus across the row. Under
an L of 0.36 um the nitride cuts that Magic grows around neighbouring poly contacts would lie
closer than npc.2, and Magic leaves a gap of 0.265 um (at L 0.355) open, so the contacts of a
bar are then drawn as one poly contact along it. Above them, each letter has a metal-2 drain
bus, reached through via1 by the metal-1 strips of its drain columns.

Returned keys: ``bbox``, ``diff``, ``pitch``, ``gates`` (letter and gate rectangle for every
finger), ``gate_li`` (bus for each letter), ``drain_m2`` (bus for each letter), ``source_li``,
``source_m1`` and ``diffusions`` (``s`` or the drain letter for each diffusion, left to right).

filpair::guard_ring
-------------------

A closed tap ring around a box. The box is the ring's inner edge.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
box         required   ``{x0 y0 x1 y1}`` in um, with x1 > x0 and y1 > y0
type        required   ``p`` (p+ tap tied to the substrate) or ``n`` (n+ tap inside an
                       n-well that covers the ring and the box)
width       0.34       ring width in um (the least holds a 0.17 um contact with 0.06 um
                       of tap on each side)
net         auto       net name of the ring, ``vss`` for ``p`` and ``vdd`` for ``n``
=========== ========== ==================================================================

The ring is tap, local interconnect and metal 1 on all four sides, with rows of licon and mcon
along each side. The contact rows stop short of the corners, so each side's cuts form one
straight row. For ``n`` the n-well extends 0.18 um (difftap.10) beyond the ring's outer edge.

Returned keys: ``bbox`` (outer edge), ``ring`` (the four side rectangles), ``net`` and
``pins``.

filpair::cc_pair
----------------

The input pair: two NMOS rows in common-centroid order, dummies at both ends of each row,
inside a p+ guard ring.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
w, l        required   finger width and length
fingers     required   fingers of each device, a multiple of 4
dummies     1          dummies at each end of each row
x, y        0          position of the upper row (as for ``fet_row``)
ring_width  0.34       guard ring width
ring_gap    0.4        clearance between the drawn devices and the ring
=========== ========== ==================================================================

Each row holds half the fingers of each device. With ``fingers`` a multiple of 8 the upper row
is A^(n/4) B^(n/2) A^(n/4) (``AABBBBAA`` for 8); otherwise it is A^(n/2) B^(n/2) (``AABB``
for 4). The lower row swaps A and B. Because the lower row mirrors the upper one in device
order, the centroids of A and B coincide in x and y for every legal size. Two fingers a device
would leave a single finger of each device in a row, which cannot start and end on the source,
so the smallest pair has four.

The upper row takes its gates out at the top and the lower row at the bottom. The rows share
the source buses in the channel between them, which form the common source ``s``. Device A's
gate and drain buses are joined on the left by a metal-1 strap and a metal-3 strap, and device
B's on the right.

============ ======= ================================================
pin          layer   net
============ ======= ================================================
ga           met1    gate of A
gb           met1    gate of B
da           met3    drain of A
db           met3    drain of B
s            met1    common source, dummies' gates and diffusions
vss          met1    guard ring and substrate, body of every device
============ ======= ================================================

filpair::mirror_load
--------------------

The PMOS current-mirror load: the diode device M3 (A) and the output device M4 (B) share one
gate, in two rows with the same common-centroid order as ``cc_pair``, inside an n-well with
its n+ ring tied to vdd.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
w, l        required   finger width and length
fingers     required   fingers of each device, a multiple of 4
dummies     1          dummies at each end of each row
x, y        0          position of the upper row
ring_width  0.34       n+ ring width
ring_gap    0.4        clearance between the devices and the ring
=========== ========== ==================================================================

Both rows end on the vdd source, and each dummy has gate, source and drain on vdd. The gate
bus of each row (``g``) is joined on the left by a metal-1 strap, which meets the diode's drain
bus through a via1 under the metal-3 strap of node x. The output's drain buses are joined on
the right on metal 3. The shared source bus in the channel is carried on metal 1 to the right
side of the ring. On a p row, a poly contact keeps 0.235 um from the diffusion (licon.9 with
psdm.5a) rather than the 0.19 um of licon.14, so the channel between the rows is wider than in
the NMOS pair.

============ ======= ================================================
pin          layer   net
============ ======= ================================================
x            met3    diode drain and both gates
out          met3    output drain
vdd          met1    n+ ring, sources, dummies and the n-well
============ ======= ================================================

filpair::source_pair
--------------------

The matched PMOS current sources of the cascoded gain cell: MP1 (A) and MP2 (B) share one gate,
with their sources on vdd, in two rows that share one source channel, inside an n-well with its
n+ ring tied to vdd. It is drawn as ``mirror_load`` without the diode.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
w, l        required   finger width and length
fingers     required   fingers of each device, even and at least 4
dummies     1          dummies at each end of each row
x, y        0          position of the upper row
ring_width  0.34       n+ ring width
ring_gap    0.4        clearance between the devices and the ring
=========== ========== ==================================================================

A multiple of 4 fingers takes the order of ``cc_pair``. Any other even count (6, 10 and up)
puts ``AA``, then fingers - 4 B fingers, then ``AA`` in the upper row (``AABBAA`` for 6), and
the lower row swaps A and B. Each device then has its full finger count and both centroids lie
on the centre of the rows. The upper row holds more A than B fingers, however, so for these
counts the centroids are apart in y, by a third of the distance between the row centres for 6
fingers and a fifth for 10, and a vertical gradient is not cancelled.

The gate buses (``g``) are joined on the left by a metal-1 strap, and a metal-3 strap over it
joins the drain buses of A. The drain buses of B are joined on the right. The lower row orders its
drain buses B before A, so both metal-3 straps are drawn over the height of the two, which makes
da and db mirror images about the centre of the rows (returned as ``axis``, in um). The source
bus in the channel is carried on metal 1 to the right side of the ring, as in the load.

============ ======= ================================================
pin          layer   net
============ ======= ================================================
g            met1    both gates (vbp in the gain cell)
da           met3    drain of A (f1)
db           met3    drain of B (f2)
vdd          met1    n+ ring, sources, dummies and the n-well
============ ======= ================================================

Returned keys: ``rows``, ``axis``, ``pins``, ``bbox``, ``ring``, ``row_upper`` and
``row_lower``.

filpair::tail_mirror
--------------------

The NMOS 1:N tail mirror in one row: the reference MB (two fingers, B) in the middle, N tail
fingers (T) on each side, dummies at both ends, inside a p+ ring. The row reads
``dTTTTTTTTTTBBTTTTTTTTTTd`` for a ratio of 10.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
w, l        required   finger width and length of both devices
ratio       required   N, an even number, so that each side's run of tail fingers starts
                       and ends on vss
dummies     1          dummies at each end
x, y        0          position of the row
ring_width  0.34       p+ ring width
ring_gap    0.4        clearance between the devices and the ring
=========== ========== ==================================================================

The row ends on vss, and the dummies have gate, source and drain on vss. The shared gate bus
meets MB's drain bus through a metal-1 strap on the left, which is the bias pin. The tail
drain is taken to a metal-3 pad on the right, stretched to the metal-3 area rule (m3.6). The
source bus is carried on metal 1 to both sides of the ring.

============ ======= ================================================
pin          layer   net
============ ======= ================================================
bias         met1    MB's drain and both gates (the 10 uA input)
tail         met3    MT's drain
vss          met1    p+ ring, sources, dummies and the substrate
============ ======= ================================================

filpair::bias_rows
------------------

Single devices of one type, each in its own row, stacked from the top down in the order given
inside one ring: a p+ ring on vss for ``n`` and an n+ ring on vdd in an n-well for ``p``. Every
source is on the ring's net. The gain cell's bias devices are drawn with it.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
type        required   ``n`` or ``p``
devices     required   list of ``{name w l fingers drain gate}``, one element a device
x, y        0          position of the first row (as for ``fet_row``)
ring_width  0.34       ring width
ring_gap    0.4        clearance between the devices and the ring
=========== ========== ==================================================================

The cascoded gain cell takes ``-type n -devices {{MBP 4 1 2 vbp ibias} {MNB 1 3.5 1 vbn vbn}}``
and ``-type p -devices {{MPB 4 1 1 vbp vbp} {MPN 4 1 1 vbn vbp}}``. A name is letters and
digits and is used once. W and L are held to the bounds of the other primitives. One finger is
drawn as a single device without dummies (``A``), and an even count as one run with a dummy at
each end (``dAAd`` for 2). Other odd counts are refused, because a run must start and end on
the source. Net names are in lower case and must differ from the ring's net.

The nets are placed in metal-3 columns to the right of the widest row, in the order in which
they first appear in the list, reading each device's drain before its gate. A column is 0.33 um
wide (a via2 with its m3.4 enclosure) and the columns are m3.2 apart. A drain bus is carried on metal 2 to its net's column. A gate bus is carried on
local interconnect under the drain bus and rises to metal 3 through a via stack above it, so
that its metal-2 pad clears every drain bus that passes the column. A device whose drain is its
gate is a diode, and its gate and drain buses are joined on the left of its row by a metal-1
strap, as in ``mirror_load``. Every column runs up to the ring's outer edge. Each row's source
bus is carried on metal 1 to the left side of the ring.

The rows are tapped only by the ring, so after the option checks the rows are placed once
without painting, and the call is refused if any diffusion lies more than 15 um from the ring's
contact rows (LU.2 for ``n``, LU.3 for ``p``). Two rows of W 10 um and 64 fingers are accepted
and three such rows are refused.

============ ======= ================================================
pin          layer   net
============ ======= ================================================
drain, gate  met3    each distinct drain and gate net, left to right
vss or vdd   met1    the ring and every source
============ ======= ================================================

Returned keys: ``type``, ``devices`` (as drawn), ``nets``, ``pins``, ``bbox``, ``ring`` and
``rows`` (the rows as ``fet_row`` returns them, first device first).

filpair::switch_bank
--------------------

The gain switches: bit k drives 2^k NMOS unit switches between nets a and b through its own
CMOS inverter, so a bit at 1 turns its switches off. The switches and the inverters' NMOS sit
in one p+ ring, and the inverters' PMOS in an n-well with its n+ ring above it.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
w, l        0.42, 4    unit switch width and length
bits        3          number of code bits
wn, wp      0.42, 0.84 inverter NMOS and PMOS widths
linv        0.15       inverter length
x, y        0          lower-left corner of the switch rows
ring_width  0.34       width of both rings
ring_gap    0.4        clearance between the devices and each ring
=========== ========== ==================================================================

Each bit's switches form their own row (one gate net a row), stacked with bit 0 lowest, so the
switch rows are not matched rows and carry no dummies. Net a is the rows' source side, joined
on the left by a metal-1 strap, and net b their drain side, joined on the left by a metal-3
strap. The inverters stand in columns to the right, the NMOS at the bottom of the p ring and
the PMOS in the n ring, with their gates turned toward each other. Each column has a metal-3
input line (``code0`` and up) between its two gates and a metal-3 output line that also
reaches its bit's switch gates on metal 2.

============ ========== ================================================
pin          layer      net
============ ========== ================================================
a            met1       one shunted net, the switches' source side
b            met3       the other shunted net, the switches' drain side
code0..      met3       code inputs, bit 0 first
vdd          met1       n+ ring and the inverters' PMOS sources
vss          met1       p+ ring and the inverters' NMOS sources
============ ========== ================================================

Besides ``pins`` and ``bbox``, the dict holds ``p_ring`` and ``n_ring`` (the outer edges of the
two rings) and ``switches`` (the switch rows as ``fet_row`` returns them, bit 0 first), which a
caller needs to reach net a between the rows.

filpair::mim_cap
----------------

A metal 3 to metal 4 MIM capacitor, which Magic extracts as the kit's
``sky130_fd_pr__cap_mim_m3_1`` with the top plate as its first terminal. The capm plate is W
wide in x and L long in y, and Magic reports it with the same w and l.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
w           required   plate width in x
l           required   plate length in y
x, y        0          lower-left corner of the capm plate
=========== ========== ==================================================================

The least side is capm.1. The longer side may be at most 20 times the shorter one (capm.6), and
the error names the longer side.

Metal 3 extends 0.14 um beyond the plate on every side (capm.3) and is the bottom plate. One
mimcc rectangle is inset 0.08 um from the plate edge, which is capm.4 less via3.4, because
Magic draws mimcc as the via3 cuts grown by 0.06 um. Magic fills it with 0.2 um via3 cuts, so
every cut lies at least 0.14 um inside the plate. Metal 4 covers the contact with 0.065 um of
enclosure around the cuts (m4.3) and carries the top plate.

The caller keeps other metal 3 at least 0.5 um from the plate (capm.11) and another
capacitor's bottom plate at least 1.2 um from this one (capm.2b).

============ ======= ================================================
pin          layer   net
============ ======= ================================================
top          met4    top plate (capm, through mimcc)
bot          met3    bottom plate
============ ======= ================================================

Returned keys: ``w`` and ``l`` as drawn, ``capm`` (the plate), ``bbox`` (the metal 3 plate's
outer edge) and ``pins``.

filpair::gain_cell
------------------

The whole gain cell, drawn from the four transistor primitives with every size read from a
device table (doc/layout.rst gives the floorplan and the routing).

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
table       required   device table, in the format of sizing/device_table.txt
band_gap    1.0        space between the tail mirror's ring and the switch bank's
row_gap     1.5        space under the pair's ring and under the load's ring
ring_width  0.34       width of every ring
ring_gap    0.4        space from each group to its ring
=========== ========== ==================================================================

The table is read by ``filpair::read_device_table`` and held to the range and the rules of the
"Device table" section of doc/layout.rst by ``filpair::check_device_table``. The schematic
generator runs the same check and the same placement, so both accept exactly the same tables,
and every refusal names the file, the line and the field. The cell is then placed once without
painting (``filpair::measured``), so a table that cannot be placed raises an error before the
first shape is painted.

Returned keys: ``sizes`` (the options given to each primitive), ``axis``, ``bbox``, ``pins``
(the nine ports), ``labels`` (the inner nets x and tail), ``wires`` (the x and out risers, the
switch taps, the tail strap and the input wires) and the four primitives' own dicts (``pair``,
``load``, ``tail``, ``bank``).

Test cells
----------

The test cells are listed in ``cells/test_cells.tcl``. ``cells/build_cell.tcl`` draws one
into build/gds, and ``cells/schematics.tcl`` writes its SPICE schematic into cells/ from the
same parameters. The schematics are written only after every test cell has passed its
primitive's own check, so a test cell that the layout would refuse gets no schematic either, and
each size is written in the layout's form. A transistor cell has one instance a finger and no shorted dummies. A
capacitor has one instance with the top plate first and the drawn w and l.

========================== ====== ====== ================ ===============
cell                       W (um) L (um) size             area (um2)
========================== ====== ====== ================ ===============
cc_pair_w4_l1_f8           4      1      8 fingers        189.6
cc_pair_w0p42_l0p15_f4     0.42   0.15   4 fingers        26.9
cc_pair_w1_l0p5_f12_d2     1      0.5    12 fingers, 2 d  93.7
mirror_load_w8_l1_f8       8      1      8 fingers        321.7
mirror_load_w0p42_l0p15_f4 0.42   0.15   4 fingers        29.1
mirror_load_w2_l0p5_f4_d2  2      0.5    4 fingers, 2 d   77.4
source_pair_w4_l1_f6       4      1      6 fingers        163.8
source_pair_w0p42_l0p15_f4 0.42   0.15   4 fingers        29.1
source_pair_w1_l0p5_f10_d2 1      0.5    10 fingers, 2 d  88.9
tail_mirror_w4_l1_r10      4      1      ratio 10         238.9
tail_mirror_w0p42_l0p15_r2 0.42   0.15   ratio 2          22.6
tail_mirror_w1_l0p5_r4_d2  1      0.5    ratio 4, 2 d     56.9
switch_bank_w0p42_l4_b3    0.42   4      3 bits           378.3
switch_bank_w0p42_l0p15_b1 0.42   0.15   1 bit, wp 0.42   63.3
switch_bank_w1_l1_b2       1      1      2 bits, wn 0.5,  140.4
                                         wp 1
========================== ====== ====== ================ ===============

"2 d" means two dummies at each end of each row, and every other matched cell has one.

The bias rows are drawn at the gain cell's two sets and at the least W and L, where the p cell
also takes the least ring width and gap.

======================= ==== ================================================ ===============
cell                    type devices                                          area (um2)
======================= ==== ================================================ ===============
bias_rows_n_mbp_mnb     n    MBP 4/1, 2 fingers; MNB 1/3.5, diode             91.7
bias_rows_p_mpb_mpn     p    MPB 4/1, diode; MPN 4/1                          62.5
bias_rows_n_w0p42_l0p15 n    MA 0.42/0.15; MB 0.42/0.15, 2 fingers, diode     30.0
bias_rows_p_w0p42_l0p15 p    MA 0.42/0.15, 2 fingers; MB 0.42/0.15, diode     29.2
======================= ==== ================================================ ===============

================= ====== ====== ===============
cell              W (um) L (um) area (um2)
================= ====== ====== ===============
mim_cap_w1_l1     1      1      1.6
mim_cap_w3_l5     3      5      17.3
mim_cap_w10_l10   10     10     105.7
mim_cap_w1_l20    1      20     26.0
================= ====== ====== ===============

The smallest capacitor sits at capm.1 on both sides, and ``mim_cap_w1_l20`` at the capm.6
ratio. The areas are the figures of ``signoff run signoff/filpair.toml`` (the ``area_um2``
figures of its lvs check).
