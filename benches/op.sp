gain cell operating point, supply current and pin voltages at the top code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 {vcm}

.control
set where = "top code:"
op
source $ROOT/benches/balance_check.ctl
let idd = -i(vdd) * 1e6
echo "idd_ua = $&idd"
let vout = v(out)
let vbias = v(ibias)
echo "vout_v = $&vout"
echo "vbias_v = $&vbias"
quit 0
.endc
.end
