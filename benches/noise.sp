gain cell input-referred noise density at 1 MHz and 1 kHz, top code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
* ngspice has no noise analysis with the KLU solver, which a configuration may choose
.option sparse
.param acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 dc {vcm} ac 1

.control
set where = "top code:"
op
source $ROOT/benches/balance_check.ctl
noise v(out) vinp lin 1 1e6 1e6
setplot noise1
let offgrid = abs(frequency - 1e6)
if offgrid > 1
  echo "error: noise point at $&frequency Hz, not 1 MHz"
  quit 1
end
let vn_nv = inoise_spectrum * 1e9
echo "vn_1meg_nv = $&vn_nv"

* the flicker part, for the behavioural model
noise v(out) vinp lin 1 1e3 1e3
setplot noise2
let offgrid = abs(frequency - 1e3)
if offgrid > 1e-3
  echo "error: noise point at $&frequency Hz, not 1 kHz"
  quit 1
end
let vn_nv = inoise_spectrum * 1e9
echo "vn_1k_nv = $&vn_nv"
quit 0
.endc
.end
