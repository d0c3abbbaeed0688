Cascoded gain cell
==================

``gain_cell_cascode`` is the high-gain variant of the gain cell. It keeps the gain cell's ports,
port order, input pair and tail mirror, and folds the pair's drains into PMOS current sources
and PMOS cascodes that feed a low-voltage NMOS cascode mirror. The mirror turns the two
branches into the single-ended output. Seven groups of NMOS shunt switches between the mirror's
input x and the output set the gain, and a decoder in the cell turns the 3-bit code into the
seven lines that drive them. Code 7 turns every shunt off and gives the full cascoded gain.

The specification is signoff/filpair_cascode.limits.toml, and the sign-off configuration is
signoff/filpair_cascode.toml. The cell has no layout yet, so every row is held on the schematic
(cells/gain_cell_cascode.spice) and the rows themselves stay in signoff/pending until the cell
is drawn and extracted.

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
MC1   cascode   source f1, gate vss, drain x
MC2   cascode   source f2, gate vss, drain out
MN1C  cascode   drain x, gate vbn, source n1
MN2C  cascode   drain out, gate vbn, source n2
MN1   mirror    drain n1, gate x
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
vss (1.331 V at tt with the cascode at 15 uA, in the sizing report), which leaves MP1 and MP2
about 0.5 V. The PMOS threshold of about 1 V is well above the level of x, so MC1 and MC2 stay
saturated with their gates on vss. A cascode gate set below vdd by a fixed 1.45 V instead left
MP1 and MP2 in triode at the cold slow corners (design review, S5). There is no self-biased
loop in the cell, so it needs no start-up circuit.

The sizing code takes the count of MP1 and MP2 from their current at their own Vds, and the
length of MNB from the headroom it leaves MN1 and MN1C over the seven corners. Every device that
is meant to be saturated is held at a Vds of at least its Vdsat by the saturation row, whose
figure the op bench prints (below).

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
temperature, so the gain at each code moves over the corners (at code 0 from 24.48 dB at sf to
29.32 dB at ss_cold, in the tables below), but the steps do not.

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

Benches
-------

The gain cell's op, ac, noise, offset and cmrr benches run on the variant through copies that
benches/cell_benches.tcl writes into benches/gain_cell_cascode/. Each copy instantiates the
variant in place of the gain cell and is otherwise the same deck, and ``make test`` regenerates
the copies and fails when a committed copy differs. The op copy also prints, for every device
group, the least Vds less Vdsat over its fingers with that finger's Vds and Vdsat, and the least
over the groups meant to be saturated (pair, reference, tail, sources, cascodes, mirror and bias
devices) as ``vds_margin_least_v``. The project row saturation holds that figure at 0 V or more.
These probes name the schematic's devices, so the saturation row can only be judged on the
schematic.

The ac bench prints the gain at every code, gain_step_min_db over all seven steps and
gain_step_max_db over the steps among codes 0 to 6. A stage whose gain is below 0 dB at every
frequency of the sweep prints ``ugb_top_mhz = 0``, so that a fault which switches the pair off
fails the ugb_top row rather than voiding the run (design review, S3).

Faults
------

============== ============================================== ======================================
fault          patch                                          caught by
============== ============================================== ======================================
decoder_stuck  t4's inverter takes vss in place of code2, so  gain_step_min on the schematic, 0 dB
               the line stays high and MS4 conducts at every  at every corner
               code (tests/faults/decoder_stuck.patch)
============== ============================================== ======================================

The faults that need the drawing (the tail opened, the pair at half width, the cascode gates on
vdd and the guard ring and dummies removed) are listed in signoff/pending until the cell is
drawn.

Schematic results
-----------------

The tables below are written by ``make cascode-tables`` (doc/cascode_tables.tcl) from the run
folder of ``signoff run signoff/filpair_cascode.toml``, and ``make test`` writes them again after
that run and fails when they differ.

.. include:: cascode_tables.rst

Every binding row is met at the seven corners on the schematic. The least margin of the
saturation row belongs to the tail device MT, whose Vds is the input common mode less the
pair's Vgs, exactly as in the gain cell. The mirror and its cascode keep more than 0.1 V at every
corner.

Crossings on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~

The op and ac benches were run once on the schematic at every crossing of the five processes,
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
