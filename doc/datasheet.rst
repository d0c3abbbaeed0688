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

The figures below are from the schematic (no layout parasitics yet). They were made by
``signoff run signoff/filpair.toml`` followed by ``make datasheet``, which writes the tables
from the run's values.csv, its report and its logs. The offset sigma is the sign-off's own
figure over the 30 mismatch samples that it draws at tt. The mean and the extremes are taken
from the same samples, and the table is not written when the sample count differs from the 30
that the row states. ``make test`` writes the tables again from its own sign-off run and fails
when the committed copy differs.

.. include:: datasheet_tables.rst

Every binding row is met at every corner on the schematic. The top gain is lowest at sf
(39.8 dB against 30 dB), the noise and unity-gain frequency are worst at ss and 125 C, and the
supply current is highest at ff and 125 C. The smallest gain step is from code 0 to code 1 at
every corner.
