Sizing
======

The sizing code in sizing/ chooses the finger counts of the gain cell from a short list of
targets and writes them to sizing/device_table.txt. It then checks the top-code gain of the
resulting cell against the hand formula of the active-load differential pair,

    Av = gm / ((lambda_n + lambda_p) * Id)

which is taken from "From ideal to real: the active-load MOSFET differential pair", section 2.2.
Lambda of nfet_01v8 and pfet_01v8 is extracted in three ways. The gain that each way predicts is
printed beside the ac gain of the same netlist at the seven corners of signoff/filpair.limits.toml.

``make sizing`` runs ``tclsh sizing/sizing.tcl``, which writes the device table and regenerates
cells/gain_cell.spice from it with cells/gain_cell_schematic.tcl. It then runs the simulations,
prints the sizing report and keeps a copy in build/sizing/report.txt. ``make`` runs it as well.
When a folder is named as the argument, the device table and netlist are written under that
folder instead of the project, which ``make check-generated`` uses to compare them with the
committed files. A full run took 51 s with ``SIZING_JOBS=2`` on two cores of the
development machine.

Device table
------------

Every target is set in sizing/targets.tcl and nowhere else. The pair and load targets are
evaluated at the tt corner at Id = Itail/2 = 50 uA and ``|Vds|`` = 0.9 V, with source and body
together, on one instance a finger.

================= ======== ===========================================================
target            value    use
================= ======== ===========================================================
itail             100 uA   tail current
iref              10 uA    reference current sunk at ``ibias``
length            1 um     L of the pair, load and tail mirror
pair_finger_w     4 um     W of one pair finger
pair_gm_id        13 /V    the pair takes the smallest multiple of 4 fingers that reaches it
load_finger_w     8 um     W of one load finger
load_vsg_max      1.18 V   the load takes the smallest multiple of 4 fingers whose ``|Vgs|`` is at
                           most this
tail_finger_w     4 um     W of one tail mirror finger
reference_fingers 2        fingers of MB, and MT has Itail/Iref times as many
max_fingers       16       largest count tried for the pair and the load
================= ======== ===========================================================

The load target keeps the diode node x high enough for the pair and tail to stay saturated at
the low-supply corners. The shunt switches and inverters are copied into the table unchanged.
The run ends with an error when no finger count reaches a target or when Itail/Iref is not a
whole number.

The report of ``make sizing`` gives the candidates below. The table holds 8 pair fingers and 8
load fingers, with 2 fingers for MB and 20 for MT.

======= =================== ==================
fingers pair gm/Id (1/V)    load ``|Vgs|`` (V)
======= =================== ==================
4       11.67               1.214
8       14.89               1.145
12      16.62               1.112
16      17.74               1.091
======= =================== ==================

The first line of the table states that it is generated. tests/sizing.test runs the table step
again and fails if its output differs from the committed file.

Lambda extraction
-----------------

Each extraction simulates the pair device (nfet_01v8, W 4 um, L 1 um, 8 fingers) or the load
device (pfet_01v8, W 8 um, L 1 um, 8 fingers) as one instance a finger, as the extracted netlist
has them. A merged device would fall in another model bin.

The gate voltage for Itail/2 is found first. A .dc sweep of Vgs from 0 V to the supply in 2 mV
steps at ``|Vds|`` = 0.9 V gives Id, and the crossing of 50 uA is interpolated on ln(Id). A .dc
sweep of ``|Vds|`` from 0 V to the supply in 10 mV steps at that Vgs then gives the Id(Vds) curve
of the first two methods. These two methods are described in "From ideal to real: the
active-load MOSFET differential pair", section 3. The third repeats the second at the operating
point that the device has in the gain cell.

======== ================================================================================
method   lambda
======== ================================================================================
fit      slope over intercept of a least-squares straight line through Id over ``|Vds|`` from
         Vdsat + 0.2 V to the supply, with the model's Vdsat at ``|Vds|`` = 0.9 V
mid      deriv(Id)/Id at ``|Vds|`` = 0.9 V
op       deriv(Id)/Id of M2 and of M4 at the Vgs, Vds and Vsb they have in the gain cell
======== ================================================================================

The fit window must span at least 0.5 V of the sweep, or the run ends with an error. The
derivative is taken from the parabola through the three sweep points nearest the chosen Vds.

For method op, the gain cell is simulated at the top code with the bench servo
(benches/servo.inc) at an input common mode of 0.85 V. The terminal voltages of M2 and M4 are
read from that operating point. The same eight fingers are then swept over plus and minus 50 mV
of their Vds in 5 mV steps, with the source of the M2 copy raised by its Vsb.

Two current checks guard the sweeps. At ``|Vds|`` = 0.9 V the swept device must carry Itail/2
within 1 %. At the operating point the copy must carry the current of the matching cell device
within 1 %.

Gain prediction
---------------

gm and Id in the formula are those of M2, summed over its fingers at the operating point of the
cell. The simulated gain is the ac gain at 1 Hz of the same netlist with the same servo, at the
top code. The prediction error is the predicted gain less the ac gain, in dB.

Runs
----

Every simulation is an ngspice batch run (``ngspice -b``) in a folder of its own under
build/sizing/. The folder holds a .spiceinit that sets ``ngbehavior=hsa``, ``ng_nomodcheck`` and
one thread. Models come from the combined library of the PDK at the corner's process, and
``.temp`` is the corner's temperature. Runs go in parallel up to the core count, which
``SIZING_JOBS`` can lower. Results are read back as ``name = value`` lines.

Loading the model library takes about four seconds of each run (4.4 s for a deck of one
nfet_01v8 at tt on the development machine), so the work is packed into fifteen runs. One run
at tt sweeps all finger candidates. At each corner one run holds the operating point of the
cell, its ac gain and both Vgs sweeps, and a second run holds the Vds sweeps of the three
methods.

The whole sizing run fails in any of these cases:

* a run exits non-zero
* the servo of the cell does not balance (the same 1 mV and 50 mV checks as the benches)
* an expected value is missing, printed twice or not a number
* a sweep has the wrong number of points
* one of the checks above fails

No run has a time-out, because the iteration limits of ngspice bound every analysis.

Results
-------

The tables were made by ``make sizing`` on the committed tree. Lambda is in 1/V. M2 Vds and
M4 Vsd are the operating point used by method op.

========= ======= ======= ====== ====== ====== ====== ====== ======
corner    M2 Vds  M4 Vsd  n fit  n mid  n op   p fit  p mid  p op
========= ======= ======= ====== ====== ====== ====== ====== ======
tt        0.524   1.135   0.0951 0.0872 0.1182 0.0315 0.0320 0.0269
ss_cold   0.460   1.241   0.1093 0.0986 0.1406 0.0321 0.0323 0.0257
ss_hot    0.631   1.007   0.0799 0.0749 0.0942 0.0308 0.0320 0.0290
ff_cold   0.457   1.217   0.1132 0.1018 0.1433 0.0334 0.0335 0.0271
ff_hot    0.629   0.982   0.0822 0.0770 0.0961 0.0318 0.0330 0.0306
sf        0.456   1.180   0.0950 0.0871 0.1300 0.0314 0.0320 0.0260
fs        0.593   1.089   0.0951 0.0872 0.1102 0.0315 0.0320 0.0278
========= ======= ======= ====== ====== ====== ====== ====== ======

The gain at the top code in dB comes from the same run.

========= ====== ====== ===== ===== ===== ===== ===== =====
corner    ac     fit    error mid   error op    error
========= ====== ====== ===== ===== ===== ===== ===== =====
tt        40.51  41.73  +1.21 42.25 +1.73 40.54 +0.03
ss_cold   40.65  42.08  +1.44 42.76 +2.11 40.68 +0.03
ss_hot    40.38  41.34  +0.96 41.64 +1.27 40.41 +0.03
ff_cold   40.45  41.79  +1.34 42.48 +2.04 40.48 +0.03
ff_hot    40.20  41.15  +0.95 41.46 +1.26 40.23 +0.03
sf        39.83  41.68  +1.85 42.20 +2.37 39.86 +0.03
fs        41.01  41.80  +0.78 42.32 +1.30 41.05 +0.03
========= ====== ====== ===== ===== ===== ===== ===== =====

Lambda taken away from the operating point predicts too much gain at every corner, by up to
1.85 dB (fit) and 2.37 dB (mid), both at sf. The pair runs at a Vds of only 0.46 to 0.63 V,
where lambda_n is 0.094 to 0.143 per volt against 0.075 to 0.102 at 0.9 V. The load sits above
0.9 V, and its lambda at the operating point is lower than at 0.9 V, which offsets a little of
the error of the pair. Lambda taken at the operating point of each device predicts the ac gain
within 0.03 dB at every corner. Note that methods fit and mid also leave out the body effect of
the pair, because they are taken with the source on the body. Sizing by gain must therefore use
the operating-point lambda.

The sf gain of 39.83 dB equals the finger-level gain_top figure at sf of
``signoff sim signoff/filpair.toml ac --schematic --corner sf`` (39.831 dB).

Checks
------

tests/sizing.test holds the unit tests of the sizing code and runs under ``make unit``.

=================================== ===========================================================
check                               fails when
=================================== ===========================================================
worked example                      lambda_n 0.02 and lambda_p 0.015 per volt, 50 uA and 200 uS
                                    do not give 114.3 (41.2 dB), as in "From ideal to real: the
                                    active-load MOSFET differential pair", section 4.1
fit and derivative                  a hand least-squares fit, a made-up straight line or a
                                    made-up exponential is not reproduced
fit window                          a sweep without 0.5 V above Vdsat + 0.2 V is accepted, or a
                                    0.50 V window is refused
output reading                      garbled, cut-off, nan, empty or short output is accepted
current checks                      a sweep 1.1 % off its current is accepted, or 0.9 % is refused
worst corner and finger counts      the choice changes with the order of the values
corner file                         a file without corners, an unknown process, a missing vdd, a
                                    garbled line, a temperature that is not a number or a
                                    repeated corner name is accepted
runs                                a run that quits with 1 or has no model library is accepted
device table                        the committed table differs from the sizing code's output
against simulation (tt)             a lambda at the operating point or at 0.9 V is more than
                                    10 % from gds/Id of the same operating point, or the
                                    op-method gain is more than 10 % from gm / (gds2 + gds4)
=================================== ===========================================================

Cascoded variant
----------------

The same run sizes the cascoded variant (doc/cascode.rst) after the gain cell and writes
sizing/cascode_device_table.txt, from which cells/gain_cell_cascode_schematic.tcl generates
cells/gain_cell_cascode.spice. The pair, the reference and the tail are copied from the gain
cell's table. The cascodes, the mirror, the bias devices, the shunt units and the decoder devices
are fixed in sizing/cascode_targets.tcl, and two choices are made by simulation.

The count of MP1 and MP2 comes from their current at their own Vds. At the table corner (tt) a
deck holds the pair and tail as in the cell with the inputs at 0.85 V, the PMOS diode MPB on its
copy of the reference, and MC1 with its gate on vss carrying the target branch current of 15 uA
into x at 0.75 V. The fold node that MC1 sets is copied to the drains of the pair and of source
candidates of 1 to 12 fingers (4/1 um), and the count whose current less the pair's comes
nearest 15 uA is taken. The report gives every candidate; 6 fingers leave 12.64 uA for the
branch.

The length of the NMOS cascode bias diode MNB (1 um wide) is chosen from 2, 2.5, 3, 3.5 and 4 um.
For each length the whole cell is generated and run at the top code at the seven corners, and
the length whose least Vds less Vdsat of MN1 and MN1C over the corners is greatest is taken. A
longer MNB raises vbn, which helps MN1 and takes from MN1C. The report of the committed tree
gives 0.108 V at 3.5 um, against 0.009 V at 2 um and 0.063 V at 4 um.

The top gain is then predicted from each device's own operating point at the top code. Lambda is
gds/Id of each device, and the gain is gm1 times the parallel output resistances of the two
stacks, each the cascode's gm plus gmbs times its ro, times the resistance under it (ro of MP2 in
parallel with ro of M2 above, ro of MN2 below). The prediction is printed beside the ac gain of
the same netlist at the seven corners. ``make sizing`` on the committed tree gave:

======== ====== ====== ========= ========== ========= ====== ======
corner   gm1    gmC    Rup       Rdown      predicted ac     error
         (uS)   (uS)   (MOhm)    (MOhm)     (dB)      (dB)   (dB)
======== ====== ====== ========= ========== ========= ====== ======
tt       695.6  110.1  24.69     25.44      78.81     78.73  +0.08
ss_cold  768.7  126.0  25.09     25.32      79.72     79.63  +0.09
ss_hot   587.1  96.6   16.73     14.89      73.30     73.29  +0.01
ff_cold  799.7  124.4  28.09     26.94      80.83     80.73  +0.09
ff_hot   605.6  97.6   19.39     12.61      73.31     73.30  +0.01
sf       706.8  103.8  28.77     27.07      79.88     79.75  +0.12
fs       679.2  117.8  19.22     22.09      76.88     76.85  +0.03
======== ====== ====== ========= ========== ========= ====== ======

The prediction is within 0.12 dB at every corner, because the ac gain is taken at 1 Hz with every
shunt off and each device's gds is taken where it works. With the mirror in four fingers of 1/1
um the two stacks have resistances within a factor of 1.6 of each other, so both set the gain.
tests/cascode_sizing.test holds the formula to a hand calculation (MC2 at 120 uS with gmbs, 1 MOhm
over 100 kOhm, MN2C at 180 uS, 500 kOhm over 500 kOhm, and 700 uS into 12 and 45 MOhm in
parallel give 76.43 dB), to the same case with MC2's gds doubled (71.38 dB), and holds the two
choices with unequal candidates in both orders and ties. A run of ``make sizing`` took
45 s while other simulations shared the machine.
