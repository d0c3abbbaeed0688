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
             source_pair, tail_mirror, cascode_pair,
             cascode_mirror, bias_rows
w            switch_bank, shunt_strings       0.42 um    2 um
l            fet_row, cc_pair, mirror_load,   0.15 um    10 um
             source_pair, tail_mirror,
             switch_bank, cascode_pair,
             cascode_mirror, shunt_strings,
             bias_rows
cw           cascode_mirror                   0.42 um    10 um
cl           cascode_mirror                   0.15 um    10 um
wn, wp       switch_bank, logic_row           0.42 um    10 um
linv         switch_bank                      0.15 um    2 um
l            logic_row                        0.15 um    2 um
gates        logic_row                        1 gate     32 gates
fingers      cc_pair, mirror_load,            4          64
             source_pair, cascode_pair,
             cascode_mirror
cfingers     cascode_mirror                   4          64
fingers      bias_rows                        1          64
devices      bias_rows                        1          8
ratio        tail_mirror                      2          32
dummies      cc_pair, mirror_load,            1          4
             source_pair, tail_mirror,
             cascode_pair, cascode_mirror,
             shunt_strings
bits         switch_bank                      1          4
units        shunt_strings                    1 group    8 groups
units (each) shunt_strings                    1          16
row_units    shunt_strings                    largest    32
                                              group
pattern      fet_row                          1 gate     100 gates
w, l         mim_cap                          1 um       100 um
width        guard_ring                       0.29 um    2 um
ring_width   cc_pair, mirror_load,            0.29 um    2 um
             source_pair, tail_mirror,
             switch_bank, cascode_pair,
             cascode_mirror, logic_row,
             shunt_strings, bias_rows,
             gain_cell
ring_gap     cc_pair, mirror_load,            0.3 um     2 um
             source_pair, tail_mirror,
             switch_bank, cascode_pair,
             cascode_mirror, logic_row,
             shunt_strings, bias_rows,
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

filpair::logic_row
------------------

A row of static CMOS gates (inverters and two-input NAND and NOR gates) with every transistor on
its own diffusion. The NMOS devices stand in one row inside a p+ ring (vss), and the PMOS devices
in one row above them, inside an n-well with an n+ ring (vdd). The test cell
``logic_row_wn0p42_wp0p84_l0p15_g11`` is the decoder of the cascoded gain cell
(cells/gain_cell_cascode.spice) at that cell's sizes.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
gates       required   list of gates, each ``{kind output input1 ?input2?}`` with the kind
                       ``inv``, ``nand2`` or ``nor2``
inputs      required   nets driven from outside, in the order of their pins
outputs     required   nets taken out, in the order of their pins
wn, wp      0.42, 0.84 NMOS and PMOS widths
l           0.15       length of every device
x, y        0          position of the first NMOS device (as for ``fet_row``)
ring_width  0.34       width of both rings
ring_gap    0.4        clearance between the devices and each ring
=========== ========== ==================================================================

A net name is a lower-case letter followed by lower-case letters, digits or underscores, and
vdd and vss are refused as signals. Every net is driven once, from outside or by one gate. A
gate input must be an input or the output of a gate, every input must be read by a gate, every
output must be driven by a gate, and the output of every gate must be an output or be read by
another gate. A net may not be both an input and an output, and the name of a series pair's
inner node (``Y_n`` of a NAND and ``Y_p`` of a NOR with output Y) may not be used as a net. A
list that Tcl cannot read is refused as well, and every refusal names its parameter.

Each gate takes one device column for an inverter and two for a NAND or a NOR, and each column
holds one NMOS and one PMOS, drawn by ``fet_row`` with ``even`` 0 and one finger. Every device is
therefore a row of one device, which is not matched and needs no dummies. The NMOS take their
gates out at the top and the PMOS at the bottom. A metal-3 gate line left of each column joins
its two gate buses through via stacks, and a metal-3 output line right of each gate joins the
gate's output.

A NAND's NMOS pair is placed B, A from left to right, and a NOR's PMOS pair A, B. The two drain
buses of the pair are joined on metal 2 as the inner node, the left device's source goes to its
ring, and the right device's source bus carries the output on metal 1 to the output line. In a
NAND the NMOS on A therefore meets the output and the NMOS on B meets vss, and in a NOR the PMOS
on A meets vdd and the PMOS on B meets the output, as in the schematic. The other devices have
their sources on the ring and their drains on the output line. Sources are tied to their ring on
metal 1.

Both rings carry local interconnect and metal 1 on every side, so every wire that leaves a ring
is on metal 3. Between the rings, horizontal metal-2 tracks join the lines of every net that
reaches more than one line (each input and each gate output that another gate reads). Nets that
do not overlap in x share a track. The input pins are metal-3 lines left of the devices, from
the bottom edge to their tracks. An output's pin is its output line, carried up to the top
edge. The gates that drive outputs are placed in the order of ``outputs`` and the other gates
keep their places, so the output pins run from left to right in the order given.

============ ======= ==================================================================
pin          layer   net
============ ======= ==================================================================
inputs       met3    one line a net from the bottom edge, left of the devices, in the
                     order of ``inputs``
outputs      met3    the gate's output line up to the top edge, in the order of
                     ``outputs``
vdd          met1    n+ ring, the PMOS sources on vdd and the n-well
vss          met1    p+ ring, the NMOS sources on vss and the substrate
============ ======= ==================================================================

Returned keys: ``pins``, ``bbox`` (the outer edges of both rings), ``rings`` (the side
rectangles of the p+ and the n+ ring), ``p_ring`` and ``n_ring`` (their outer edges), ``rows``
(the ``fet_row`` dict of each device under its schematic name without the X, such as
``t5_NA``), ``tracks`` (the metal-2 track of each net), ``order`` (the gates as placed) and the
sizes. The decoder at wn 0.42, wp 0.84 and l 0.15 is 33.39 um wide and 8.88 um tall.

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

filpair::cascode_pair
---------------------

Two matched cascode devices, A and B, with one gate net ``g`` and a source and a drain of their
own. They are drawn in one row of four diffusion islands in the order A B B A, so the centroids
of A and B meet at the row's axis. Each island is a ``fet_row`` of half a device's fingers in
one run, with dummies at both ends tied to that island's source. The row sits in a closed ring,
a p+ ring on vss for ``n`` and an n+ ring on vdd in an n-well for ``p``. The cascoded gain cell
draws its PMOS cascodes MC1 (A) and MC2 (B) with ``-type p -w 2 -l 1 -fingers 4``.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
type        required   ``n`` or ``p``
w, l        required   finger width and length
fingers     required   fingers of each device, a multiple of 4
dummies     1          dummies at each end of each island
x, y        0          position of the leftmost island (as for ``fet_row``)
ring_width  0.34       ring width
ring_gap    0.4        clearance between the drawn devices and the ring
=========== ========== ==================================================================

The islands stand 0.27 um apart in diffusion (difftap.3), a distance rounded up to an even
number of grid steps so that the axis falls on the grid. Their gate buses are joined into one
local-interconnect bus across the row. At each end it is taken through a via1 onto metal 2,
which runs out over the ring to the ring's outer edge, so the gate can be tied outside the ring
or the n-well.

Every island's drain bus gets a via2 at the island's centre. B's drain buses meet a metal-3 bus
over them, and A's drain buses rise on metal 2 to a second metal-3 bus one track higher. On the
source side, B's source buses reach a metal-2 bus laid over them through via1, and A's drop on
metal 1 to a second metal-2 bus below. A's two buses run from the left straps to the centre of
the right A island, and B's are their mirror images, from the right straps to the centre of the
left A island.
The strap columns of sa and da on the left and sb and db on the right are mirror images about
the axis, which the dict returns as ``axis`` (um). The outer strap of each side carries the
source and the inner one the drain.

============ ======= ================================================
pin          layer   net
============ ======= ================================================
sa           met3    source of A, left outer strap
da           met3    drain of A, left inner strap
sb           met3    source of B, right outer strap
db           met3    drain of B, right inner strap
g            met2    both gates, from the left end of the gate bus to
                     the ring's outer edge
vss or vdd   met1    the ring (vss for ``n``, vdd for ``p``), body of
                     every device
============ ======= ================================================

Besides ``pins``, ``bbox`` and ``axis``, the dict holds ``rows`` (the four island patterns),
``ring`` and ``islands`` (the four rows as ``fet_row`` returns them, left to right). The right
end of the gate bus has its own metal-2 exit to the ring's right edge, which is not a pin.

filpair::cascode_mirror
-----------------------

The low-voltage cascode mirror of the cascoded gain cell: MN1 (A, drain n1) and MN2 (B, drain
n2) in two rows in the order of ``cc_pair`` with one gate bus, and the cascodes MN1C and MN2C
drawn over them by ``cascode_pair -type n`` with sa on n1, sb on n2, da on x, db on out and g on
vbn. The gain cell uses ``-w 1 -l 1 -fingers 4 -cw 1 -cl 1 -cfingers 4``.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
w, l        required   finger width and length of MN1 and MN2
fingers     required   fingers of each mirror device, a multiple of 4
cw, cl      required   finger width and length of MN1C and MN2C
cfingers    required   fingers of each cascode device, a multiple of 4
dummies     1          dummies at each end of every row and island
x, y        0          position of the mirror's upper row (as for ``cc_pair``)
ring_width  0.34       width of both rings
ring_gap    0.4        clearance between the devices and each ring
=========== ========== ==================================================================

The mirror rows have a p+ ring of their own, and the cascode pair keeps its ring. The pair is
placed on the rows' axis, above a channel of two metal-3 tracks between the rings, and the two
rings are joined by metal-1 ties at both ends of the channel. The rows' sources are carried on
metal 1 to the right side of their ring. Their gate buses are joined on the left by a metal-1
strap, which rises through via1 and via2 in the source channel to a metal-3 riser. The A drain
buses are joined by a metal-3 strap outside it (n1), and the B drain buses by a metal-3 strap
in the mirror-image place on the right (n2).

In the channel, n1 is taken to the cascode's sa strap and the gate riser to the da strap (x).
Each net has its own track. The sa connection takes the lower track unless the gate riser
would then cross it, which happens when the rows are wider than the pair. n2 meets the sb strap
on the same track as n1, as its mirror image.

============ ======= ================================================
pin          layer   net
============ ======= ================================================
x            met3    the cascode's da strap, MN1C's drain and the
                     mirror's gate
out          met3    the cascode's db strap, MN2C's drain
vbn          met2    the cascode gates, at the pair ring's left edge
vss          met1    the mirror's ring, tied to the cascode's ring,
                     sources, dummies and the substrate
============ ======= ================================================

The inner nets are returned under ``labels`` as metal-3 shapes, n1 on the A drain strap and n2
on the B drain strap, and ``cells/build_cell.tcl`` labels them so that LVS matches them by
name. The dict also holds ``axis``, ``bbox`` (both rings), ``rows``, ``ring`` (the mirror's
ring), ``row_upper``, ``row_lower`` and ``cascode`` (the dict of the cascode pair).

filpair::shunt_strings
----------------------

The gain shunt of the cascoded gain cell. Group k is a string of ``units`` k equal NMOS
devices in series between nets x and out, and every gate of the group is on the group's own
line (``g1`` and up). The strings are drawn in rows of shared diffusion, each row in its own
hole of one p+ ring.

=========== ========== ==================================================================
option      default    meaning
=========== ========== ==================================================================
w, l        required   unit width and length
units       required   units of each group, in group order (``{2 2 4 4 8 8 4}`` in the
                       cascoded gain cell)
row_units   12         most units in one row
dummies     1          dummies at each end of each row
x, y        0          position of the first row (as for ``fet_row``)
ring_width  0.34       p+ ring width
ring_gap    0.4        clearance between the devices and the ring
=========== ========== ==================================================================

The groups are packed in order into rows of at most ``row_units`` units, and a group is never
split, so ``row_units`` must be at least the largest group. The first row is at the top and
the others are placed below it. In a row the strings lie end to end and alternate in
direction, so neighbouring strings share their end contact column and the columns read x,
out, x and so on from the left. Inside a string the inner nodes are diffusion without
contacts, and the gates are spaced at poly.2 (0.21 um). Magic extracts one device a gate with
its own inner net between each pair, as in the schematic. Across a contact column the gate
pitch is L + 0.28 um, as in ``fet_row``.

Each row has its dummies at both ends, as wide and as long as a unit. Their gates and both
diffusions are on the net of the end column beside them, which is x on the left and x or out on
the right. The dummy gates are joined under the row by a poly bar, and a poly contact ties the
bar to a local-interconnect bar across the end columns.

The gates of a group share one poly bar above the row with one poly contact at its middle.
When two neighbouring contacts would lie closer than their nitride cuts allow (npc.2), the
second one is placed 0.64 um higher. This happens only beside a group of one unit shorter than
0.36 um. A metal-1 riser takes each contact to the group's own metal-2 track above the row, and
the track runs to the group's metal-3 stub. The stubs are spread evenly in group order between
the x and out straps, and each runs down over the rows and the ring to the bottom edge of the
bounding box.

Under each row, every contact column reaches a metal-2 bus for x or for out through via1. The
x buses of all rows meet a metal-3 strap on the left and the out buses a metal-3 strap on the
right. Both straps have the same length and lie symmetrically about the returned axis.

The rings of neighbouring rows share their side, so the tap is one shape with one hole a row.
Every diffusion lies within 8 um of a contact row of its ring at the largest sizes (LU.2 and
LU.3).

============ ======= ================================================================
pin          layer   net
============ ======= ================================================================
x            met3    strap on the left, every x column and the left dummies
out          met3    strap on the right, every out column
g1..         met3    gate line of each group, a stub that reaches the bottom edge of
                     the bounding box, group 1 leftmost
vss          met1    bottom side of the lowest ring, the body of every device
============ ======= ================================================================

Besides ``pins`` and ``bbox``, the dict holds ``axis`` (the x of the line about which x and
out mirror each other), ``ring`` (the four sides of each row's ring, first row first),
``rows`` and ``groups``. Each row gives its ``groups``, its ``pattern`` (``d`` for a dummy and
a letter for each group, ``A`` for group 1), the nets at its two ``ends`` and its ``diff``.
Each group gives its ``row`` (0 for the first), ``units``, its ``gates`` (the rectangle of its
gates over the diffusion), its poly ``contact`` and its ``level`` (0, or 1 when raised), and
its ``stub``.

For the sizes of the cascoded gain cell (W 0.42 um, L 4 um) the rows read
``dAABBCCCCDDDDd``, ``dEEEEEEEEd`` and ``dFFFFFFFFGGGGd``, and the block measures 61.87 by
12.28 um with its ring.

The test cells' schematics name the devices ``XMS<k>_<i>`` and the inner nets ``s<k>_<i>`` as
in cells/gain_cell_cascode.spice, with the gate lines ``g<k>`` where the gain cell has
``t<k>``.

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
capacitor has one instance with the top plate first and the drawn w and l. Every area in the
tables below is the ``area_um2`` figure of the lvs check of ``signoff run signoff/filpair.toml``.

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

The cascode cells give W/L in um, for ``cascode_mirror`` the mirror's and then the cascode's.
``cascode_pair_p_w2_l1_f4`` and ``cascode_mirror_w1_l1_f4`` have the sizes of the cascoded gain
cell, and ``cascode_mirror_w2_l0p5_f32_c4_d2`` has rows wider than its cascode pair, so its
channel tracks are taken in the other order.

================================ ============================ ===============
cell                             size                         area (um2)
================================ ============================ ===============
cascode_pair_n_w0p42_l0p15_f4    n, 0.42/0.15, 4 fingers      53.6
cascode_pair_p_w0p42_l0p15_f4    p, 0.42/0.15, 4 fingers      56.7
cascode_pair_p_w2_l1_f4          p, 2/1, 4 fingers            158.1
cascode_pair_n_w1_l0p5_f8_d2     n, 1/0.5, 8 fingers, 2 d     147.0
cascode_mirror_w0p42_l0p15_f4    0.42/0.15 and 0.42/0.15,     126.3
                                 4 and 4 fingers
cascode_mirror_w1_l1_f4          1/1 and 1/1, 4 and 4 fingers 306.0
cascode_mirror_w2_l0p5_f32_c4_d2 2/0.5 and 1/0.5, 32 and 4    437.1
                                 fingers, 2 d
================================ ============================ ===============

===================================== ====== ====== ====== ======================== ===========
cell                                  wn     wp     l      gates                    area (um2)
===================================== ====== ====== ====== ======================== ===========
logic_row_wn0p42_wp0p42_l0p15_g1      0.42   0.42   0.15   one inverter             30.3
logic_row_wn1_wp2_l0p5_g3             1      2      0.5    NAND, NOR and inverter,  139.1
                                                           outputs not in gate
                                                           order
logic_row_wn0p42_wp0p84_l0p15_g11     0.42   0.84   0.15   the cascoded cell's      310.0
                                                           decoder
logic_row_max                         10     10     2      32 (a 4 to 16 decoder    9094
                                                           and four buffers), 2 um
                                                           rings at a 2 um gap
===================================== ====== ====== ====== ======================== ===========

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
ratio.

============================ ====== ====== ======================= ===============
cell                         W (um) L (um) units                   area (um2)
============================ ====== ====== ======================= ===============
shunt_strings_w0p42_l0p15_g2 0.42   0.15   1 2                     24.5
shunt_strings_w0p42_l4_g7    0.42   4      2 2 4 4 8 8 4           778.4
shunt_strings_w1_l1_g2_r5    1      1      3 5, row_units 5        98.3
============================ ====== ====== ======================= ===============

``shunt_strings_max`` holds eight groups of 16 units of W 2 um
and L 10 um in four rows of 32, with four dummies at each end and a 2 um ring at a 2 um gap.
