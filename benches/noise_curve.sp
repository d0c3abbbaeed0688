gain cell input-referred noise spectrum from 1 Hz to 1 GHz at the top code, for the datasheet's plot
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 dc {vcm} ac 1

.control
set wr_singlescale
set wr_vecnames
set where = "top code:"
op
source $ROOT/benches/balance_check.ctl
noise v(out) vinp dec 20 1 1e9
setplot noise1
let vn_nv = inoise_spectrum * 1e9
wrdata noise_top.dat vn_nv

* point 120 of 20 a decade from 1 Hz falls on 1 MHz
let point = 120
let at = frequency[point]
let offgrid = abs(at - 1e6)
if offgrid > 1
  echo "error: noise point at $&at Hz, not 1 MHz"
  quit 1
end
let vn_1meg = vn_nv[point]
echo "vn_1meg_nv = $&vn_1meg"
quit 0
.endc
.end
