*ng_script
.control
let unbalanced = abs(v(out) - v(xdut.x))
let apart = abs(v(inn) - v(inp))
if unbalanced > 1e-3
  echo "error: $where servo did not balance the output, out - x = $&unbalanced V"
  quit 1
end
if apart > 50e-3
  echo "error: $where servo left the inputs $&apart V apart"
  quit 1
end
.endc
