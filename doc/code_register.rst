Code register
=============

The code register holds the gain cell's 3-bit gain code. It is a plain register of three
flip-flops with an active-low asynchronous reset and a load enable, and it is not part of the
drawn cell. It is written once in Verilog (rtl/code_register.v) and modelled for ngspice with
XSPICE digital code models (benches/code_register.inc), and both are held to one vector file.

Ports
-----

========= ========= ===== ============================================================
port      direction width description
========= ========= ===== ============================================================
clk       input     1     clock, the code is loaded at its rising edge
rst_n     input     1     asynchronous reset, active low
load      input     1     load enable, sampled at the rising edge of clk
data      input     3     code to load, data[2] the most significant bit
code      output    3     gain code, code[0] to code[2] drive code0 to code2 of the cell
========= ========= ===== ============================================================

The XSPICE subcircuit ``code_register`` has the ports ``clk rst_n load data0 data1 data2 code0
code1 code2`` at 1.8 V CMOS levels, with data0 and code0 the least significant bits.

Operation
---------

============ ================ ====== =========================
rst_n        clk              load   code after the event
============ ================ ====== =========================
low          any              any    000, at once
high         rising edge      high   data
high         rising edge      low    unchanged
high         no rising edge   any    unchanged
============ ================ ====== =========================

The reset code is 000, the lowest gain of the cell (9.7 dB at ff_cold to 18.5 dB at ss_hot on
the extracted netlist in ``signoff run signoff/filpair.toml``, doc/datasheet.rst). A following stage then sees the smallest signal
until a code has been loaded.

In the XSPICE model each bit is a d_dff whose reset input is driven by the inverted rst_n, and
whose data input is an and-or multiplexer that selects data when load is high and the bit's own
output when it is low. An adc_bridge reads the six inputs against a single threshold at half the
supply, so that a clock edge never passes through the unknown state, and a dac_bridge drives the
outputs to 0 V and vdd with 100 ps edges. The gates switch in 100 ps. The flip-flops are given
200 ps from clock and from reset, but their output delay and the input bridge keep the code
models' default of 1 ns each, and these set the model's timing.

Timing
------

The model's timing is given below, with every time taken where a pin crosses half the supply.

================================================== ========
quantity                                           value
================================================== ========
clock rising to a code pin, either direction       2.25 ns
rst_n falling to a code pin falling                2.35 ns
data set-up before the clock edge                  0.20 ns
load set-up, rising over a code bit of 0           0.20 ns
load set-up, rising over a code bit of 1           0.30 ns
load set-up, falling                               0.20 ns
rst_n rising before the clock edge (recovery)      0.105 ns
code before the first reset                        000
================================================== ========

The model has no unknown state, so a change later than its set-up time takes effect at the
following clock edge instead, and no hold time applies. The load set-up is longer over a code
bit of 1 because the hold term of the multiplexer passes through the inverter of load as well.
The Verilog register has no delays, and its code is unknown (``xxx``) until the first reset,
while the model starts at 000 from the flip-flops' initial condition.

The figures are printed by ``make bench-code_register_timing``, which runs the deck
benches/code_register_timing.sp on the model of commit a1561bb. The deck sweeps each change from
0.5 ns before the edge to 0.1 ns after it in 5 ps steps, and tests/register.test holds the model
to the table within 2 ps.

Vector file
-----------

tests/cases/code_register.vec holds one clock cycle a line in four fields:

=========== ===================================================================
field       meaning
=========== ===================================================================
reset       1 asserts rst_n (low) for the cycle, 0 releases it
load        the load enable for the cycle
data        the three data bits, data[2] first (``101`` is code 5)
expected    the code after the cycle's rising edge, in the same order
=========== ===================================================================

A ``#`` starts a comment, and blank lines are skipped. The first cycle must assert the reset,
because the code is unknown before it. Both sides apply a line in the same way, with a 100 ns
cycle:

======= ==============================================================
time    event
======= ==============================================================
0 ns    rst_n, load and data take the line's values
25 ns   the code is read before the edge
50 ns   clk rises
75 ns   the code is read after the edge and compared with expected
90 ns   clk falls
======= ==============================================================

The code read after the edge must equal the expected column. The code read before the edge must
still be the expected code of the line before, or 000 on a line that asserts the reset. A
register that shows data on the code ahead of the edge fails this on a load, and a reset that
waits for the clock fails it on a reset line.

The file is written by tests/cases/code_register_vectors.tcl. Its 77 cycles load every code from
every other code (all 56 changes, in one walk through them), hold the code with the load low and
other data on ten cycles, assert the reset with the load high between two loads of other codes
twice, and hold the reset for two cycles at the end, the first with the load low and the second
with it high. The generator refuses to write a file that misses one of the 56 changes, and
`make test` fails when the committed file differs from the generator's output.

Equivalence check
-----------------

``make check-register`` runs checks/register_check.tcl, which fails on any of the following:

==================== =================================================================
step                 fails when
==================== =================================================================
Yosys synthesis      Yosys reports an inferred latch, leaves a latch cell after
                     ``synth``, or cannot synthesise rtl/code_register.v
Icarus testbench     rtl/code_register_tb.v exits with an error or prints no count
XSPICE model         the deck written from the vector file fails in ngspice, or its code
                     table is short, off the sampling times or holds a non-number
vector file          a line has other than four fields, a field is not 0 or 1 or not three
                     bits, the first cycle does not reset, or there are no cycles
comparison           either side's code after an edge differs from the expected column,
                     its code before an edge differs from the previous line's expected
                     code, or from 000 under reset, either side records another number
                     of cycles, or the two sequences differ
==================== =================================================================

The Icarus testbench reads the vector file named by ``+vectors=FILE``, compares every expected
code itself, prints ``N passed, N failed`` and exits with an error on a mismatch, a missing file
or a garbled line. Its count applies both rules, before and after the edge, and the check applies
them again to the cycle lines that it prints. For ngspice the
check writes a deck that drives rst_n, load and the data pins with piecewise-linear sources and
clk with a pulse source, all at 0 V and 1.8 V with 1 ns edges, one cycle a line, and reads the
three code pins every 25 ns. A pin below 0.18 V is a 0, one above 1.62 V a 1, and anything
between is undefined and never matches. A copy of the vector file with one wrong expected code
fails on both sides at that line, and a missing file and a garbled line fail on both sides
(tests/register.test). A register that passes data through to the code while load is high
(tests/cases/code_register_pass_through.v, with the same change made in a copy of the model)
fails on both sides before the edge of the first load.

Two of the planted faults that signoff/filpair.toml lists and ``signoff run`` runs are caught
by ``make check-register``:

====================== ============================================= ==========================
fault                  patch                                         caught
====================== ============================================= ==========================
register_load_ignored  the XSPICE flip-flops take the data bits      on the ngspice side, at
                       directly                                      the first hold
register_bits_swapped  bits 0 and 1 of the loaded code are swapped   on the Icarus side, at the
                       in the Verilog                                first load of code 1
====================== ============================================= ==========================

Co-simulation
-------------

benches/cosim.sp lets the XSPICE register set the gain of the gain cell. The register is clocked
through the eight codes in turn, one 25 us window a code, with the code loaded 1 us into its
window, while a 100 uV sine at 100 kHz drives inp on top of the 0.85 V common mode. The servo
holds its operating point from the reset code through the transient, because its integrator
is far slower than the run, and the code does not move the balance point because out equals x
there. The output and input amplitudes are measured over the last two periods of each window
(5 us to 25 us into it) as the square root of two times the RMS of the signal less its mean,
and their ratio gives the transient gain of that window's code. The same deck then sets the
code pins directly, solves the operating point again and runs an .ac at 100 kHz for each code.
It prints the transient and ac gain of every code and ``gain_error_db``, the largest difference
between them over the eight codes, which the stretch row cosim_match holds to 0.5 dB at the
seven corners on the extracted cell.

The codes must also reach the cell in the order in which they were loaded. The data pins are
read 0.5 us into each window, half-way between the data change and the clock edge, and the code
they give is compared with the code read at the cell's pins. The bench prints
``codes_out_of_order``, the number of windows in which the two differ, and the project row
cosim_order holds it at 0 at the seven corners. The gain comparison alone cannot see a wrong
order, because each window's transient gain is compared with the ac gain of the code that the
cell received. A register whose outputs 0 and 1 reach the cell swapped puts codes 1, 2, 5 and 6
out of order, yet its gain_error_db is 0.00063 dB on the schematic at tt (``signoff sim
signoff/filpair.toml cosim --schematic`` on a copy with the fault's patch applied, at commit
1520696). That wiring is the planted fault register_outputs_swapped in signoff/filpair.toml. In
the fault run of ``signoff run signoff/filpair.toml`` at commit a3da92e, cosim_order caught it
with 4 codes out of order at each of the seven corners.

The amplitude is set by the top code, where the output swing is largest. In runs of a copy of
the deck on the schematic at tt with the amplitude changed, the top code's transient gain read
0.0003 dB below its ac gain at 100 uV (about 10 mV at the output), 0.035 dB below at 1 mV and
0.31 dB below at 3 mV. These runs are not repeated by CI.

The run ends with an error and prints no ``gain_error_db`` when the transient stops inside the
last window, when a code bit, a data bit, an amplitude or an ac gain cannot be measured, when a
window's output amplitude is below 100 uV, or when the register has not loaded each code exactly
once. The floor is set for accuracy, not only to catch a dead output. With the input cut to 21.2
uV, so that code 0 swings just over 100 uV, the schematic at tt still reads within 0.005 dB at
every code (the floor-over run of tests/cosim.test). In an earlier run with the input at 2.12
uV, about 10 uV out at code 0, code 2 read 0.43 dB off, and that run is not repeated by CI. The
lowest output in ``signoff run signoff/filpair.toml`` is 0.31 mV (code 0 at ff_cold).

The bench is tested on the schematic at tt in tests/cosim.test. There, the top code's output
amplitude is compared with the ac gain times the 100 uV input to 1 percent, and the codes
clocked in reverse order give the window amplitudes in reverse order, with no code out of order
either way. Copies of the deck with the output just under and just over the floor, a data bit
held low, register outputs 0 and 1 swapped at the cell, a transient cut short or ending inside
the last window, a data bit or an ac gain that cannot be read, and made-up differences whose
largest falls at the first or the last code processed are run too.

Results
-------

The register passes ``make check-register`` on the committed vector file, with 77 of 77 cycles
passing on each side. In ``signoff run signoff/filpair.toml`` on the extracted cell, the largest
difference between the register-driven transient gain and the ac gain is 0.0066 dB at ff_cold,
against the 0.5 dB of cosim_match, and no code reaches the cell out of order at any corner.

.. include:: cosim_tables.rst

``make datasheet`` writes the table above from the last sign-off run, and ``make test`` fails
when the committed copy differs from a fresh one by more than one unit in a figure's last
printed digit.
