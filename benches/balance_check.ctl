*ng_script
.control
* a node that cannot be read leaves its figure at the value set first, so the run stops
let unbalanced = 1e9
let unbalanced = abs(v(out) - v(xdut.x))
let apart = 1e9
let apart = abs(v(inn) - v(inp))
if unbalanced > 1e8
  echo "error: $where cannot read out or x"
  quit 1
end
if apart > 1e8
  echo "error: $where cannot read inp or inn"
  quit 1
end
* a bench that sets balance_figures keeps the worst balance over its operating points for its
* project rows to judge and carries on, so that a stage with no gain is measured rather than
* left without figures; the bench prints balance_output_worst and balance_inputs_worst at its end
if $?balance_figures
  let unbalanced_mv = unbalanced * 1e3
  let apart_mv = apart * 1e3
  if $?balance_output_worst
    let worst = $balance_output_worst
    if unbalanced_mv > worst
      set balance_output_worst = "$&unbalanced_mv"
    end
  else
    set balance_output_worst = "$&unbalanced_mv"
  end
  if $?balance_inputs_worst
    let worst = $balance_inputs_worst
    if apart_mv > worst
      set balance_inputs_worst = "$&apart_mv"
    end
  else
    set balance_inputs_worst = "$&apart_mv"
  end
else
  if unbalanced > 1e-3
    echo "error: $where servo did not balance the output, out - x = $&unbalanced V"
    quit 1
  end
  if apart > 50e-3
    echo "error: $where servo left the inputs $&apart V apart"
    quit 1
  end
end
.endc
