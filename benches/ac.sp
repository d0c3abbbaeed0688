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
        meas ac ugb_hz when vdb(out)=0
        let ugb_mhz = ugb_hz / 1e6
        echo "ugb_top_mhz = $&ugb_mhz"
      end
      let code = code + 1
    end
  end
end
quit 0
.endc
.end
