gain cell gain and phase from 1 Hz to 1 GHz at every code, for the datasheet's plots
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
      let gain_db = vdb(out)
      let phase_deg = 180 / pi * cph(v(out))
      wrdata ac_code{$&code}.dat gain_db phase_deg
      let gain = gain_db[0]
      echo "gain_db_code$&code = $&gain"
      let code = code + 1
    end
  end
end
quit 0
.endc
.end
