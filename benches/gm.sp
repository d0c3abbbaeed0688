gain cell transconductance at every code, output held at ac ground
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 dc {vcm} ac 1

* 1 F is open at dc, so the servo still sets the operating point, and shorts out at 1 Hz,
* so the current in vshort is the output current at zero output voltage
cshort out short 1
vshort short 0 0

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
      ac lin 1 1 1
      let gm_us = mag(i(vshort)) * 1e6
      echo "gm_us_code$&code = $&gm_us"
      let code = code + 1
    end
  end
end
quit 0
.endc
.end
