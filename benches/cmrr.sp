gain cell common-mode rejection at 1 kHz, top code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 dc {vcm} ac 1

.control
set where = "top code:"
op
source $ROOT/benches/balance_check.ctl
ac lin 1 1e3 1e3
let response = v(out)
let differential = mag(response)
set differential = "$&differential"
alterparam acn = 1
reset
ac lin 1 1e3 1e3
let response = v(out)
let common = mag(response)
let cmrr = 20 * log10($differential / common)
echo "cmrr_1k_db = $&cmrr"
quit 0
.endc
.end
