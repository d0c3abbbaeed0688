gain cell input-referred noise density at 1 MHz, top code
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
noise v(out) vinp lin 1 1e6 1e6
setplot noise1
let offgrid = abs(frequency - 1e6)
if offgrid > 1
  echo "error: noise point at $&frequency Hz, not 1 MHz"
  quit 1
end
let vn_nv = inoise_spectrum * 1e9
echo "vn_1meg_nv = $&vn_nv"
quit 0
.endc
.end
