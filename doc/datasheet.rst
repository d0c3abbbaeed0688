Gain cell datasheet
===================

The gain cell is a single-stage transconductance amplifier on the SKY130 1.8 V devices. An NMOS
differential pair (M1, M2) drives a PMOS current-mirror load (M3 diode, M4 output), and an NMOS
mirror copies the 10 uA reference sunk at ``ibias`` into a 100 uA tail. Binary-weighted NMOS
shunt switches between the mirror's diode node x and the output lower the gain. A code bit at 1
turns its switches off, so code 7 is the plain five-transistor stage with the highest gain and
code 0 has every switch on.

Summary
-------

The table gives every row of the specification (signoff/filpair.limits.toml) and the project's
own rows (signoff/filpair.toml), each with its limit, the worst figure of the extracted cell in
the sign-off and where it was found, and the margin to the limit. Where the crossings study
(below) runs a row, its worst crossing is given as well. A stretch row gates nothing. The two
rows gain_top_least and ugb_top_least hold the top gain and the unity-gain frequency at the
crossings where the study found them lowest, so the sign-off watches the least margins.

.. include:: summary_table.rst

Every binding row is met with margin at every corner and crossing. The least margin is that of
the top gain at sf, -40 C and 1.62 V. Of the stretch rows, input_low (the lower common-mode limit
at ss and -40 C) has the least room, 2 mV.

Ports
-----

========= ========= ==========================================================
port      direction description
========= ========= ==========================================================
inp       input     non-inverting input
inn       input     inverting input
out       output    single-ended output
ibias     input     10 uA reference current, sunk by the cell
code0..2  input     gain code, 1.8 V CMOS levels, code2 is the most significant
vdd       supply    1.8 V
vss       supply    ground and substrate
========= ========= ==========================================================

The subcircuit port order is ``inp inn out ibias code0 code1 code2 vdd vss``.

The code pins are meant to be driven by the code register (doc/code_register.rst), which
resets to code 0, the lowest gain.

Devices
-------

The devices are listed in sizing/device_table.txt, from which cells/gain_cell.spice is
generated with one instance a finger.

====== ========= ========= ====== ====== =======
device role      model     W (um) L (um) fingers
====== ========= ========= ====== ====== =======
M1, M2 pair      nfet_01v8 4      1      8 each
M3, M4 load      pfet_01v8 8      1      8 each
MB     reference nfet_01v8 4      1      2
MT     tail      nfet_01v8 4      1      20
MS0..2 switch    nfet_01v8 0.42   4      1, 2, 4
MN, MP inverter  nfet_01v8 0.42   0.15   1 a bit
                 pfet_01v8 0.84
====== ========= ========= ====== ====== =======

Conditions
----------

Every bench loads the output with 1 pF, takes the 10 uA reference from an ideal source
connected to vdd (so it is counted in the supply current), and sets the input common mode to
0.85 V. An ideal integrator drives inn so that out equals x at DC. Its output is limited to
100 mV around the common mode, and its capacitor keeps every AC and noise figure open-loop.
After each operating point the bench checks that out is within 1 mV of x and inn within 50 mV
of inp, and ends with an error and no figure when either check fails.

The seven corners are those of the specification: tt, ss and ff at -40 and 125 C with the
matching resistor and capacitor corners, and sf and fs at 27 C, all at 1.8 V.

Gain law
--------

Each code bit k drives 2^k unit shunt switches (W 0.42 um, L 4 um) between the mirror's diode
node x and the output through an in-cell inverter, so a bit at 1 turns its switches off and
7 - code units conduct. x and the output sit at the same DC level, so the shunt carries no DC
current. With Gsw the conductance of one unit and gout = gds2 + gds4,

    Av(code) = gm1 / (gout + 2 (7 - code) Gsw)

so 1/Av rises in equal steps as the code falls. In the sign-off's extracted gains at tt (table
"Gain at every code") the step is largest from code 6 to code 7 (12.06 dB) and smallest from
code 0 to code 1 (1.29 dB). The table "Gain law" in the
results fits the two constants to the extracted gains at codes 7 and 6 at each corner and
compares the other codes with the law.

Results
-------

The layout is described in doc/layout.rst. The sign-off extracts it with wire resistance and
capacitance and simulates every bench on the extracted netlist, and the tables give those
figures beside the schematic's. The extracted figures were made by ``signoff run
signoff/filpair.toml`` and the schematic figures by ``make schematic-results``, which runs
``signoff sim signoff/filpair.toml BENCH --schematic`` for each bench. ``make datasheet`` then
writes the tables from both runs' values.csv, the sign-off's report and the runs' logs. The
offset sigma is the sign-off's own figure over the 30 mismatch samples that it draws at tt. The
mean and the extremes are taken from the same samples, and the table is not written when the
sample count differs from the 30 that the row states. ``make test`` writes the tables again from
its own runs and fails when the committed copy differs by more than one unit in a figure's
last printed digit. Magic's resistance extraction wires a net's pieces in another order from
one run to the next, and in two sign-off runs of the same commit the unity-gain frequency
moved by up to 3 parts in 100,000 (96.8716 against 96.8686 MHz at ss_cold) while every other
figure moved less, so the last printed digit can flip.

.. include:: datasheet_tables.rst

Every binding row is met at every corner on the extracted cell. The wiring adds 197 fF in all,
which lowers the unity-gain frequency by 6 percent (88.3 MHz at tt against
93.8 MHz on the schematic, worst 74.9 MHz at ss and 125 C against the limit of 20 MHz) and
raises the noise at 1 MHz by 2 percent (worst 20.2 nV/rtHz at ss and 125 C against 40). The top
gain moves by 0.02 dB at most and is lowest at sf (39.81 dB against 30 dB). The supply current
is highest at ff and 125 C (103.1 uA against 250 uA). The smallest gain step is from code 0 to
code 1 at every corner.

The extracted and schematic offset spreads come from two different sets of 30 draws. A sigma
taken from 30 samples has a relative standard error of about 1/sqrt(2 x 29), or 13 percent,
and the two sigmas (1.276 and 1.391 mV) differ by 8 percent, within that error.

Crossings
---------

The specification's corners hold the rows at 1.8 V. ``make crossings`` runs the op, ac and
noise benches on the extracted cell at every crossing of the five processes, -40, 27 and 125 C
and 1.62, 1.8 and 1.98 V, with the ss and ff transistors each run against both the high and
the low resistance and capacitance corner, and the offset bench over 30 mismatch samples at sf
and fs at -40 and 125 C. The study runs outside CI, and scripts/crossings.tcl writes every
figure to doc/crossings.csv, from which doc/crossings_table.tcl writes the tables below. CI
writes the tables again from the committed file and fails when they differ.

The resistance and capacitance corners select the kit's resistor and capacitor models. The
gain cell contains neither, and Magic extracts its wiring at one set of values, so the wiring
is the same at every corner and the study shows no RC effect. The wiring adds 197 fF in all,
and removing it entirely moves the unity-gain frequency by 6 percent (the schematic against the
extracted cell in the corner tables), so a corner spread of the wiring capacitance is small
against the margin of that row.

.. include:: crossings.rst

No crossing misses a binding row. The top gain is lowest at sf, -40 C and 1.62 V, where the
pair's headroom and the load's both shrink, and the unity-gain frequency is lowest at ss,
125 C and 1.62 V. Both crossings are project rows (gain_top_least and ugb_top_least) in the
sign-off.

Monte Carlo
-----------

``make monte-carlo`` draws mismatch samples of the extracted cell with ``signoff sim
--samples``: 500 at tt and 200 at each of ss_cold, ff_hot, sf and fs for the offset, and 200
at tt for the top gain and the unity-gain frequency. Each sample's seed is that of its own
deck, so a rerun draws the same samples. scripts/monte_carlo.tcl writes every sample to
doc/monte_carlo.csv, and doc/monte_carlo_table.tcl writes the tables below from it. A sample
that misses a row which every sample must hold is written like the others and named under
Misses with its seed, corner, figure, value and limit, as is every row that ``signoff sim``
reports missed, and the study then exits non-zero. A sample whose run printed no figure, or a
run that crashed, stops the study with its log named.

.. include:: monte_carlo.rst

The offset sigma is near 1.25 mV at every corner, well inside the 3 mV limit, and the largest
offset of the 500 tt samples is under 4 mV. The top gain and the unity-gain frequency move
little with mismatch.

Input range
-----------

The input common-mode range is where the top gain at 1 Hz and at 10 MHz stays within 1 dB of
its value at 0.85 V (the icmr bench). At 1.8 V the sign-off runs it at the seven corners
(rows input_low and input_high in the summary). ``make input-range`` runs it at 1.62 V at the
extreme corners, and runs the linear bench at the seven corners at 1.8 V and at the extreme
corners at 1.62 V. The linear bench adds a 10 kHz sine to inp at the top code and raises its
amplitude until the fundamental of the output is 1 dB under its small-signal value.

.. include:: input_range.rst

At 1.62 V the range narrows to 82 mV at ss_cold, and its upper limit falls below 0.9 V at
ss_cold and sf. The 0.85 V common mode stays inside it at every corner. At the top code the output swing, not
the pair, sets the linear range. The output falls until M2 leaves saturation, so the input at
which the gain is 1 dB down is the output headroom over the small-signal gain, times 1.5 for the
fundamental of a one-sided clip. At 1.62 V at ss_cold and sf the output already sits near that
edge, the small-signal gain is lower, and the larger figure there is no wider range.

Each figure is compared once with a hand calculation from the operating point at tt on the
schematic, in the unit tests:

================== =================================================== ==========================
figure             hand calculation                                    test
================== =================================================== ==========================
lower CM limit     0.85 V less the tail voltage drop at which MT,      icmr-hand-low-triode
                   in triode, gives 1 dB less gain
upper CM limit     the common mode at which gm1 / (gds2 + gds4) from   icmr-hand-high-gds
                   a walk of operating points falls 1 dB
linear range       1.496 times the output headroom to M2's saturation  linear-hand (within
                   edge, over gm1 / (gds2 + gds4)                      35 percent)
================== =================================================== ==========================

The saturation-edge estimates of the common-mode limits (Vgs of M1 plus the tail's saturation
voltage, and x plus the threshold of M1) miss the bench by more than their band and are listed
misses in tests/misses, because the gain falls 1 dB only after MT enters triode at the low end
and well before M1 leaves saturation at the high end.

Plots
-----

The plots are generated by doc/figures/plots.py with matplotlib (``make plots``, which installs
matplotlib from PyPI into build/plot-venv). The gain, phase and noise curves are from the
extracted cell at tt by ``signoff sim signoff/studies.toml ac_curves noise_curve --corner tt``,
the histogram from doc/monte_carlo.csv and the crossing plot from doc/crossings.csv. Each
caption names the run.

.. figure:: figures/gain_phase.png

   Gain and phase at the eight codes, extracted cell at tt (``make plots`` at commit 64081b6).

.. figure:: figures/noise.png

   Input-referred noise density at the top code, extracted cell at tt (``make plots`` at commit
   64081b6, 17.31 nV/rtHz at 1 MHz).

.. figure:: figures/offset_histogram.png

   Offset of the 500 tt samples of ``make monte-carlo`` at commit eb4ed96 (mean 0.028 mV,
   sigma 1.236 mV).

.. figure:: figures/gain_top_crossings.png

   Top gain at every crossing of ``make crossings`` at commit c0699fa, with the 30 dB limit.

Views
-----

Beside the layout and the schematic, the cell comes as an xschem symbol, a LEF abstract and a
behavioural model.

========= =============================== ================================= =================================
view      file                            made by                           checked by
========= =============================== ================================= =================================
symbol    views/gain_cell.sym             drawn in xschem, and placed with  ``make check-symbol``
                                          the bench's sources in
                                          views/gain_cell_tb.sch
LEF       lef/gain_cell.lef               ``make lef``, Magic ``lef write`` the sign-off's lef and rebuilt
                                          from the built GDS                checks
model     models/gain_cell.va and         ``make model-figures`` and        ``make check-model``
          models/gain_cell.spice          ``make model``, from the
                                          sign-off run at tt
========= =============================== ================================= =================================

The symbol check netlists the testbench with xschem in batch and holds both the symbol's pins
and the netlisted instance to the port order of cells/gain_cell.spice, and the pin directions
to its ``*.PININFO`` line. The symbol carries ``spice_primitive=true``, so the netlist holds
only the instance line and cells/gain_cell.spice (or the model's subcircuit) is included
beside it.

The LEF is written from the GDS that the sign-off checks. Each pin takes its direction from the
``*.PININFO`` line. vdd is USE POWER and vss USE GROUND, the code pins are USE SIGNAL and the
other pins USE ANALOG. Magic writes every piece of a port's net under its PIN, from li1 up, and
the rest of the metal as obstructions. The edge pins meant for routing are those listed in
doc/layout.rst. The sign-off's lef check holds the LEF to the layout (size, each pin on its own
net, no metal outside a PIN or an obstruction), and its rebuilt check fails when the committed
file differs from build/lef/gain_cell.lef.

Behavioural model
~~~~~~~~~~~~~~~~~

models/gain_cell.va is a Verilog-A model with the cell's ports. A differential transconductance
drives the output against an output conductance, both taken at each of the eight codes, so the
DC gain at each code is the extracted cell's. One output capacitance beside the load sets the
pole, fitted so that the unity-gain frequency at the top code matches with the 1 pF load. The
drive saturates at the tail current, the output is clamped at the rails, and the supply draws
the cell's current without the bias reference. The input-referred noise has a white part and a
1/f part, fitted to the densities at 1 kHz and 1 MHz at the top code, and is applied at every
code. Outside the input common-mode limits the transconductance falls, and at each limit it is
1 dB down, as in the icmr bench. The output conductance does not follow the common mode, so
below 0.85 V the model's DC gain falls where the cell's rises. The ibias pin is a diode to vss
that settles at the extracted pin voltage with the 10 uA reference, and the currents follow the
bias current (the tail and the output conductance in proportion, the transconductance as its
square root). The code bits switch at half the supply.

The parameters are written by models/gain_cell_model.tcl in two steps. ``make model-figures``
reads the extracted cell's tt figures from the sign-off run (the op, ac, gm, noise and icmr
benches) into models/gain_cell_extracted.txt, and ``make model`` writes models/gain_cell.va
and models/gain_cell.spice from that file. ``make test`` rewrites the figures from its own
sign-off run and fails when the committed file differs by more than one unit in a last printed
digit, and it fails when the committed model is not what the generator writes from the
committed figures. OpenVAF compiles the model to build/models/gain_cell.osdi in ``make``.

To simulate with the model in ngspice, load the compiled model in .spiceinit
(``osdi build/models/gain_cell.osdi``) and include models/gain_cell.spice in place of
cells/gain_cell.spice. The subcircuit also holds a node x at the extracted output level, so the
benches' servo balances the model as it balances the cell.

``make check-model`` runs the op, ac, gm, noise and icmr benches on the model at the
conditions of the figures (tt, 1.8 V, 27 C, 1 pF) and compares each figure with the extracted
cell's. The table is written by the check from models/gain_cell_extracted.txt and its own runs,
and ``make test`` fails when the committed copy differs by more than one unit in a last
printed digit.

.. include:: model_tables.rst

The model is fitted and checked at tt only. It has no offset, no input capacitance, no second
pole (the mirror pole is folded into the output capacitance), no temperature or process
dependence, and no output swing limit inside the rails, and its response to another bias
current or load is not checked against the cell.
