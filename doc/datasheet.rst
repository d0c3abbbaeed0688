Gain cell datasheet
===================

The gain cell is a single-stage transconductance amplifier on the SKY130 1.8 V devices. An NMOS
differential pair (M1, M2) drives a PMOS current-mirror load (M3 diode, M4 output), and an NMOS
mirror copies the 10 uA reference sunk at ``ibias`` into a 100 uA tail. Binary-weighted NMOS
shunt switches between the mirror's diode node x and the output lower the gain. A code bit at 1
turns its switches off, so code 7 is the plain five-transistor stage with the highest gain and
code 0 has every switch on.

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
