gain cell common-mode rejection at 1 kHz, top code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
vinp inp 0 dc {vcm} ac 1

.control
op
let unbalanced = abs(v(out) - v(xdut.x))
let apart = abs(v(inn) - v(inp))
if unbalanced > 1e-3
  echo "error: servo did not balance the output, out - x = $&unbalanced V"
  quit 1
end
if apart > 50e-3
  echo "error: servo left the inputs $&apart V apart"
  quit 1
end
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
