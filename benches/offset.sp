gain cell input offset voltage, one mismatch sample a run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gain_cell.spice
.param mc_mm_switch=1 acn=0
.include servo.inc
vinp inp 0 {vcm}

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
let vos = (v(inn) - v(inp)) * 1e3
echo "vos_mv = $&vos"
quit 0
.endc
.end
