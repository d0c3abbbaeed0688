gain cell input offset voltage, one mismatch sample a run
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param mc_mm_switch=1 acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 {vcm}

.control
set where = "top code:"
op
source $ROOT/benches/balance_check.ctl
let vos = (v(inn) - v(inp)) * 1e3
echo "vos_mv = $&vos"
quit 0
.endc
.end
