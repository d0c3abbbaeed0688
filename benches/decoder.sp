gain_cell_cascode: thermometer lines of the code decoder at every code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell_cascode.spice
.param acn=0
.include gain_cell_cascode/servo.inc
.include code_pins.inc
vinp inp 0 {vcm}

.control
let code = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      alterparam c0 = $b0
      alterparam c1 = $b1
      alterparam c2 = $b2
      reset
      * plots are dropped first so that a failed op leaves no earlier readings to print
      destroy all
      op
      if code = 0
        let supply = v(vdd)
        echo "vdd_v = $&supply"
      end
      let line = v(xdut.t1)
      echo "t1_code$&code = $&line"
      let line = v(xdut.t2)
      echo "t2_code$&code = $&line"
      let line = v(xdut.t3)
      echo "t3_code$&code = $&line"
      let line = v(xdut.t4)
      echo "t4_code$&code = $&line"
      let line = v(xdut.t5)
      echo "t5_code$&code = $&line"
      let line = v(xdut.t6)
      echo "t6_code$&code = $&line"
      let line = v(xdut.t7)
      echo "t7_code$&code = $&line"
      let code = code + 1
    end
  end
end
quit 0
.endc
.end
