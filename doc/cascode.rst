Cascoded gain cell
==================

``gain_cell_cascode`` is the high-gain variant of the gain cell. It keeps the gain cell's ports,
port order, input pair and tail mirror, and folds the pair's drains into PMOS current sources
and PMOS cascodes that feed a low-voltage NMOS cascode mirror. The mirror turns the two
branches into the single-ended output. Seven groups of NMOS shunt switches between the mirror's
input x and the output set the gain, and a decoder in the cell turns the 3-bit code into the
seven lines that drive them. Code 7 turns every shunt off and gives the full cascoded gain.

The specification is signoff/filpair_cascode.limits.toml, and the sign-off configuration is
signoff/filpair_cascode.toml. The cell is drawn in Magic from the project's primitives
(Layout, below), and every row is judged on its netlist extracted with wire resistance and
capacitance at the seven corners.

Ports
-----

========= ========= ==========================================================
port      direction use
========= ========= ==========================================================
inp       input     non-inverting input
inn       input     inverting input
out       output    output, single-ended
ibias     input     10 uA reference current sunk into the cell
code0     input     code bit 0 (least significant)
code1     input     code bit 1
code2     input     code bit 2
vdd       supply    1.8 V
vss       supply    ground and substrate
========= ========= ==========================================================

Circuit
-------

The devices and their sizes are in sizing/cascode_device_table.txt, which the sizing code
writes (doc/sizing.rst). cells/gain_cell_cascode_schematic.tcl generates the schematic from it
with one instance a finger. The nets below are the schematic's own names.

===== ========= =============================================================================
name  role      connection
===== ========= =============================================================================
M1    pair      drain f1, gate inp, source tail (8 fingers of 4/1 um, as in the gain cell)
M2    pair      drain f2, gate inn, source tail
MB    reference diode on ibias (2 fingers of 4/1 um)
MT    tail      drain tail, gate ibias (20 fingers, so Itail is ten times the reference)
MP1   source    drain f1, gate vbp, source vdd
MP2   source    drain f2, gate vbp, source vdd
MC1   cascode   source f1, gate vss, drain x (4 fingers of 2/1 um)
MC2   cascode   source f2, gate vss, drain out
MN1C  cascode   drain x, gate vbn, source n1 (4 fingers of 1/1 um)
MN2C  cascode   drain out, gate vbn, source n2
MN1   mirror    drain n1, gate x (4 fingers of 1/1 um)
MN2   mirror    drain n2, gate x
MBP   bias      drain vbp, gate ibias (a copy of the reference into the PMOS diode)
MPB   bias      diode on vbp, one finger of the MP1 unit
MPN   bias      drain vbn, gate vbp (a copy of the MPB current into the NMOS diode)
MNB   bias      diode on vbn, 1 um wide
MS1-7 shunt     units in series from x to out, gate t1 to t7
MDN   logic     NMOS of every decoder gate
MDP   logic     PMOS of every decoder gate
===== ========= =============================================================================

The NMOS pair carries its half of the tail current down from f1 and f2. MP1 and MP2 source
more than that, and the difference (the branch current) flows through the cascodes into the
mirror. A rise at inp takes more current into M1, so less reaches x through MC1, and the mirror
sinks less at the output while MC2 delivers more, which raises out. x is therefore on the same
side as in the gain cell, and the servo of the benches, which drives inn until out equals x,
carries over unchanged.

Bias
~~~~

Every bias is made in the cell from the reference. MBP copies the reference into the PMOS diode
MPB, whose gate voltage vbp drives MP1 and MP2, so the source current follows the tail current
over process and temperature. MPN copies the MPB current into the long, narrow NMOS diode MNB,
whose gate voltage vbn sets the NMOS cascode gates. vbn stands well above the Vgs of MN1C, so
MN1 and MN2 keep a Vds of a few hundred millivolts while x stays one Vgs of MN1 above vss.

The PMOS cascode gates are tied to vss. The fold nodes f1 and f2 then sit one Vsg of MC1 above
vss (1.315 V at tt with the cascode at 15 uA, in the sizing report), which leaves MP1 and MP2
about 0.5 V. The PMOS threshold of about 1 V is well above the level of x, so MC1 and MC2 stay
saturated with their gates on vss. A cascode gate set below vdd by a fixed 1.45 V instead left
MP1 and MP2 in triode at the cold slow corners (design review, S5). There is no self-biased
loop in the cell, so it needs no start-up circuit.

The sizing code takes the count of MP1 and MP2 from their current at their own Vds, and the
length of MNB from the headroom it leaves MN1 and MN1C over the seven corners. Every device that
is meant to be saturated is held at a Vds of at least its Vdsat by the saturation row, whose
figure the saturation bench prints (below).

Gain law
~~~~~~~~

With the cascodes the output resistance is tens of megaohms, so a shunt conductance G between x
and out sets the gain to about gm1/G. Every shunt unit is the same device (nfet_01v8, 0.42 by
4 um), with its gate driven to vdd or vss by its line. A group is one string of units in
series, so its conductance is the unit's conductance over its count.

===== ================= ================================
group units in series   on at codes
===== ================= ================================
MS1   2                 0
MS2   2                 0 and 1
MS3   4                 0 to 2
MS4   4                 0 to 3
MS5   8                 0 to 4
MS6   8                 0 to 5
MS7   4                 0 to 6
===== ================= ================================

The shunt conductance at codes 6 down to 0 is then 2, 3, 4, 6, 8, 12 and 16 eighths of a unit.
The steps from code 0 to code 6 alternate between 20 log(4/3) = 2.50 dB and 20 log(3/2) =
3.52 dB, which holds at every corner because only the ratio of unit counts enters. The gain
falls slightly short of these steps near the top, where the output conductance of the cascodes
is no longer negligible beside the shunt. The unit's own resistance follows the process and the
temperature, so the gain at each code moves over the corners (at code 0 from 24.42 dB at ff_hot
to 30.50 dB at ss_cold on the extracted netlist, in the tables below), but the steps do not.

Decoder
~~~~~~~

Line t<n> is high while the code is below n, so code 0 turns all seven groups on and code 6
only MS7. The decoder is built from inverters and two-input NAND and NOR gates, each of MDN and
MDP devices (0.42/0.15 um and 0.84/0.15 um).

====== ===================================== ==========
line   gate                                  high at
====== ===================================== ==========
nor10  NOR(code1, code0)
or10   inverter of nor10
nand10 NAND(code1, code0)
and10  inverter of nand10
t1     NOR(code2, or10)                      code 0
t2     NOR(code2, code1)                     codes 0-1
t3     NOR(code2, and10)                     codes 0-2
t4     inverter of code2                     codes 0-3
t5     NAND(code2, or10)                     codes 0-4
t6     NAND(code2, code1)                    codes 0-5
t7     NAND(code2, and10)                    codes 0-6
====== ===================================== ==========

The decoder bench (benches/decoder.sp) sets each of the eight codes, reads the seven lines at
the operating point and prints them. Its check (benches/decoder_check.tcl) reads a line as high
above 0.9 vdd and low below 0.1 vdd, counts every reading that differs from the expected code,
and prints the count as ``wrong_lines``. The project row decoder_lines holds it at zero.
tests/decoder.test holds the check to made-up logs (a line swapped, a line stuck, each
threshold just passed, a missing, empty or garbled log) and to three ngspice runs at tt: the
cell as generated (no wrong line), a copy with t3 and t4 exchanged at their gates (two wrong
lines) and a copy with t5 tied to vdd (three wrong lines). tests/cascode_schematic.test also
evaluates the generated gates as switches for all eight codes.

Layout
------

The cell is drawn flat in one Magic cell by ``filpair::gain_cell_cascode``
(lib/filpair/gain_cell_cascode.tcl) from the library's primitives, with every width, length and
finger count read from sizing/cascode_device_table.txt, the table from which the schematic is
generated. ``make build/gds/gain_cell_cascode.gds`` runs the gain cell's script
cells/gain_cell_layout.tcl in Magic with DRAW=gain_cell_cascode and writes the GDS. The
table's roles, models and ties are checked before anything is drawn (M2 as M1, MP2 as MP1, MC2
as MC1, MN2 as MN1 and MN2C as MN1C in size and fingers, MB at MT's size, every shunt unit at
MS1's size, and one gate length in the decoder), and a size outside a primitive's
range is refused by that primitive with the parameter named.

To draw every matched pair in a common-centroid order with runs that start and end on the
source, the cascodes and the mirror take four narrower fingers of the same total width in place
of their former one or two (MC1 and MC2 2/1 um, MN1, MN2, MN1C and MN2C 1/1 um). The schematic
was regenerated from the new table, and every row holds on it (Results).

.. image:: figures/gain_cell_cascode_layout.png
   :width: 100%

The picture is rendered from the built GDS by doc/figures/render_layout.py (``make
layout-picture``).

Floorplan
~~~~~~~~~

Places are in um, with the cell's lower-left corner at the origin, in the drawing that ``make
build/gds/gain_cell_cascode.gds`` makes from the committed table at commit f91d332.
The stack of the pair, the sources, the cascodes and the mirror is centred on the cell's axis
at x = 30.935 um, over the tail mirror's drain bus.

=================== ======================================= ======================== ==============
block               primitive                               place (um, x by y)       ring
=================== ======================================= ======================== ==============
MB, MT              tail_mirror, ratio 10                   14.19 to 47.69 by        p+
                                                            0 to 6.83
MBP, MNB            bias_rows -type n                       0 to 8.98 by 0 to 9.69   p+
M1, M2              cc_pair, 8 fingers each                 23.23 to 38.64 by        p+
                                                            8.83 to 20.69
MP1, MP2            source_pair, 6 fingers each             24.51 to 37.36 by        n+ in its own
                                                            22.69 to 34.73           n-well
MPB, MPN            bias_rows -type p                       0 to 4.51 by             n+ in its own
                                                            22.69 to 35.18           n-well
MC1, MC2            cascode_pair -type p, 4 fingers each    17.84 to 44.03 by        n+ in its own
                                                            36.73 to 42.33           n-well
MN1, MN2, MN1C,     cascode_mirror, 4 and 4 fingers each    17.84 to 44.03 by        p+ around the
MN2C                                                        44.33 to 55.65           mirror rows,
                                                                                     p+ around the
                                                                                     cascodes
decoder             logic_row, 11 gates                     48.95 to 82.34 by        p+ and n+
                                                            51.99 to 60.87
MS1 to MS7          shunt_strings, 32 units in 3 rows       0 to 61.87 by            p+, a hole a
                                                            68.27 to 80.55           row
=================== ======================================= ======================== ==============

The sign-off's bounding box is 6,681.3 um2 (``signoff run signoff/filpair_cascode.toml``, figure
gain_cell_cascode.area_um2), against the stretch limit of 10,000 um2. The blocks are placed from
their measured sizes. The strings are the widest block and are centred on the axis, so the
stack is moved right until they clear the left edge, and the decoder sits right of the stack
with its p+ ring level with the mirror's cascode ring and its code lines clear of the tail row.

Matching and routing
~~~~~~~~~~~~~~~~~~~~

The pair is drawn as in the gain cell (AABBBBAA over BBAAAABB with a dummy at each end). The
sources are two rows, AABBAA over BBAABB with dummies on vdd, so both centroids lie on the axis
in x; in y they are a third of the row pitch apart, because six fingers do not divide into two
rows of even runs that cancel a vertical gradient. The cascodes are four islands in the order
A B B A, each island two fingers between dummies on its own source. The mirror rows follow the
pair's order, and the NMOS cascodes above them the cascodes' order. The shunt strings lie end to
end in three rows, each row between dummies tied to x or out, and every decoder transistor and
bias device is an island of its own.

The folded nodes f1 and f2 rise on metal 3 from the pair's drain straps to the sources' drain
straps and on to the cascodes' source straps, with a metal-3 jog in each row gap, as mirror
images about the axis. x and out leave the cascodes' drain straps, jog outward under the mirror
and rise outside it, because the mirror carries n1 and n2 on metal-3 tracks between its two
rings. They enter the channel above the mirror on one metal-2 track, which runs x left to the
strings' x strap and out right to the strings' out strap, again as mirror images, and the
mirror's own x and out straps are met from above. The same track carries out on to the right
edge, so out has the port's wire as well. Each decoder line t1 to t7 has a metal-2 track of its
own in the channel, from the decoder's top edge to the strings' gate stub of its group.

The tail current rises on a metal-3 strap from the middle of MT's drain bus to the middle of
the pair's source bus on the axis, as in the gain cell. vbp runs from MBP's drain up the left
column to MPB and across on metal 2 to the sources' gate strap, and vbn from MPN's drain to MNB
and up to the NMOS cascodes' gate at the mirror's left edge.

Supplies and substrate
~~~~~~~~~~~~~~~~~~~~~~

Every p+ tap is on vss, so the substrate has one tie. The pair's ring is tied down on both sides
to the tail mirror's ring, and the n bias ring is joined to it along the bottom. A metal-1 spine
left of the stack joins the pair's ring to the mirror's cascode ring, and the PMOS cascodes'
gates reach it on metal 2. The mirror's ring is joined to the strings' ring by a metal-1 strap on
the axis across the channel, and to the decoder's p+ ring by a metal-1 strap to the right. The
n+ rings of the sources and the cascodes are joined on the axis, the p bias ring reaches the
sources' ring on metal 2, and the decoder's n+ ring reaches the cascodes' ring on metal 2.

Ports
~~~~~

Every port is labelled in the top cell, in the schematic's order, on the metal that reaches the
cell's edge. The inner nets tail, f1, f2, x, n1, n2, vbp and vbn carry labels in the top cell as
well, so a bench can probe them on the extracted netlist by the schematic's names, and the
saturation bench finds every device by them.

====== ====== ============ =====================================================
port   layer  edge         place (um)
====== ====== ============ =====================================================
inp    met2   left         y 16.895 to 17.175, level with the pair's upper row
inn    met2   right        y 16.895 to 17.175
out    met2   right        y 62.325 to 62.605, the channel's lowest track
ibias  met3   bottom       x 14.895 to 15.225, below MB's gate strap
code0  met3   bottom       x 49.685 to 50.015
code1  met3   bottom       x 50.315 to 50.645
code2  met3   bottom       x 50.945 to 51.275
vdd    met1   left         the p bias ring, y 22.69 to 35.18
vss    met1   bottom       the tail mirror's p+ ring, x 14.19 to 47.685
====== ====== ============ =====================================================

Benches
-------

The gain cell's op, ac, noise, offset and cmrr benches run on the variant through copies that
benches/cell_benches.tcl writes into benches/gain_cell_cascode/. Each copy instantiates the
variant in place of the gain cell and is otherwise the same deck, and ``make test`` regenerates
the copies and fails when a committed copy differs. The noise deck selects ngspice's Sparse
solver itself, because the configuration chooses KLU for the extracted netlist and KLU has no
noise analysis.

The saturation bench (benches/saturation.tcl) is a command that signoff runs at every corner on
the netlist it simulates. The extracted netlist numbers its devices afresh, so the bench reads
the netlist and finds each of the 16 groups meant to be saturated (pair, reference, tail,
sources, cascodes, mirror and bias devices) by its model, its gate net and its two channel nets,
which the layout labels. A group whose count differs from the table's fingers stops the run.
The bench then runs the operating point at the top code with the servo of the other benches
and prints, for every group, the least Vds less Vdsat over its fingers with that finger's Vds
and Vdsat, and the least over the groups as ``vds_margin_least_v``. The project row saturation
holds that figure at 0 V or more. tests/saturation.test holds the bench to made-up netlists and
to ngspice runs whose fingers are read directly as well.

The ac bench prints the gain at every code, gain_step_min_db over all seven steps and
gain_step_max_db over the steps among codes 0 to 6. A stage whose gain is below 0 dB at every
frequency of the sweep prints ``ugb_top_mhz = 0``, so that a fault which switches the pair off
fails the ugb_top row rather than voiding the run (design review, S3).

Faults
------

Every fault is a patch in tests/faults/ that signoff applies to a copy of the project, which it
then builds and judges. The faults drawn on the cell are judged on the extracted netlist, and
the schematic is left as it is, so each of them also fails LVS. The gains below are from the
fault runs of ``signoff run signoff/filpair_cascode.toml`` at commit 9bcdbdf.

===================== ============================================ ===============================
fault                 patch                                        caught by
===================== ============================================ ===============================
decoder_stuck         line t4 is tied to the decoder's n+ ring     gain_step_min (codes 3 and 4
                      (vdd) by a via stack where it leaves the     give one gain)
                      decoder (decoder_stuck.patch)
tail_open_gain_top,   the tail strap is cut at its middle          gain_top and ugb_top: the pair
tail_open_ugb_top     (cascode_tail_open.patch)                    is off, the gain is about
                                                                   -99 dB at every code and
                                                                   ugb_top_mhz is 0
half_width_layout     the pair is drawn with 2 um fingers against  lvs of gain_cell_cascode
                      the table's 4 um
                      (cascode_half_width_layout.patch)
cascode_gates_vdd     the PMOS cascodes' gates land on their own   gain_top (-68 dB at tt)
                      n+ ring instead of the vss spine
                      (cascode_gates_vdd.patch)
guard_ring_removed    the pair is drawn without its p+ ring        the layout check, on the
                      (guard_ring_removed.patch, shared with the   cascoded cell's upper pair row
                      gain cell)
dummies_removed       the pair's rows are drawn without dummies    the layout check, on the
                      (dummies_removed.patch, shared)              cascoded cell's upper pair row
half_width_pair       M1 and M2 at 2 um a finger in the table, so  not caught, listed in
                      that schematic and layout are halved         signoff/pending
                      together (cascode_half_width_pair.patch)
===================== ============================================ ===============================

With the tail opened, or with the cascodes switched off, the stage has no gain, and no servo
can hold out at x. The gain cell's benches stop such a run, which would leave the fault
uncaught (design review, S3 and S4). The variant's ac copy therefore sets ``balance_figures``:
the shared balance check (benches/balance_check.ctl) then keeps the worst difference between
out and x and the worst difference between the inputs over the eight operating points, the
bench prints them as ``balance_output_mv`` and ``balance_inputs_mv`` at its end, and the
project rows balance_output (at most 1 mV) and balance_inputs (at most 50 mV) judge them. A
healthy run measures both in microvolts. Under the tail fault the servo stops at its 100 mV
limit and the gain is measured there, so gain_top and ugb_top fail with the balance rows.

The pair at half width in the table, the schematic and the layout is not caught, as for the
gain cell. Its noise_top, which the entry judges, is worst at 31.13 nV/rtHz at ss_hot against
40. On a copy with the patch applied, ``signoff sim signoff/filpair_cascode.toml ac -j 2``
gave gain_top 68.94 dB and ugb_top 59.86 MHz at ss_hot, and ``signoff sim
signoff/filpair_cascode.toml offset --corner tt --samples 30`` gave an offset sigma of
2.095 mV, all within their limits. The design is not weakened to catch it.

Results
-------

The tables below are written by ``make cascode-tables`` (doc/cascode_tables.tcl) from the run
folder of ``signoff run signoff/filpair_cascode.toml``, which simulates the extracted netlist,
and from the schematic runs of ``make cascode-schematic-results`` (``signoff sim
signoff/filpair_cascode.toml BENCH --schematic`` for every bench). ``make test`` writes them again
after those runs and fails when they differ.

.. include:: cascode_tables.rst

Every binding row is met at the seven corners on the extracted netlist. The wiring lowers the
unity-gain frequency by about 14 percent against the schematic (88.0 against 102.8 MHz at tt),
since out carries the channel's track, the port's wire and the strings' strap beside the 1 pF
load. The top gain comes out 0.5 to 1.0 dB higher on the extracted netlist. The least margin of the saturation
row belongs to the tail device MT, whose Vds is the input common mode less the pair's Vgs, as in
the gain cell.

Crossings on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossings were run at commit f96865d, before the cascodes and the mirror were split into
four fingers each, and have not been run again on the present schematic or on the extracted
cell. The op and ac benches were run once on the schematic at every crossing of the five processes,
-40, 27 and 125 C and 1.62, 1.8 and 1.98 V, with

    signoff sim signoff/filpair_cascode.toml op --corner C --at temp=-40,27,125 --at vdd=1.62,1.8,1.98 -j 2

and the same for ac, where C is tt, ss_cold, ff_cold, sf and fs in turn (the corner's own
temperature is replaced by the swept one). No row missed at any of the 45 crossings. The table
gives the worst figure of each row.

============== ================= ========== ===========================
row            worst             limit      crossing
============== ================= ========== ===========================
gain_top       71.97 dB          60 min     fs, 125 C, 1.62 V
gain_range     33.55 dB          12 min     fs, -40 C, 1.62 V
gain_step_min  2.27 dB           2 min      fs, -40 C, 1.62 V
gain_step_max  3.54 dB           4 max      fs, -40 C, 1.98 V
ugb_top        83.95 MHz         20 min     ss, 125 C, 1.62 V
supply_current 152.9 uA          250 max    ff, 125 C, 1.98 V
saturation     0.013 V           0 min      fs, -40 C, 1.62 V
============== ================= ========== ===========================

The smallest step falls to 2.27 dB (codes 4 to 5) at fs, -40 C and 1.62 V. There the shunt
units have their least gate overdrive, so the gains at codes 0 to 6 are about 16 dB higher than
at tt, code 6 comes within 17 dB of the top gain, and the output conductance of the cascodes
takes more of the upper steps.
The saturation margin there again belongs to MT. Noise, offset and CMRR were not run at the
crossings.
