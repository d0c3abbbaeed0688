gain cell open-loop gain at every code and unity-gain frequency at the top code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 dc {vcm} ac 1

.control
let code = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam c0 = $b0
      alterparam c1 = $b1
      alterparam c2 = $b2
      reset
      set where = "code $&code:"
      op
      source $ROOT/benches/balance_check.ctl
      ac dec 20 1 1e9
      let gain = vdb(out)[0]
      echo "gain_db_code$&code = $&gain"
      if code = 7
        * a failed meas leaves ugb_hz as it was, and an if on a missing peak takes its else
        * branch, so ugb_hz starts at 0 and a 0 after the meas voids the run
        let peak = vecmax(vdb(out))
        let ugb_hz = 0
        if peak >= 0
          meas ac ugb_hz when vdb(out)=0
        end
        if peak < 0
          echo "ugb_top_mhz = 0"
        else
          if ugb_hz <= 0
            echo "error: $where no unity-gain crossing found, peak gain $&peak dB"
            quit 1
          end
          let ugb_mhz = ugb_hz / 1e6
          echo "ugb_top_mhz = $&ugb_mhz"
        end
      end
      let code = code + 1
    end
  end
end
quit 0
.endc
.end
