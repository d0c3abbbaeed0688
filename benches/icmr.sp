gain cell input common-mode range, top code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 dc {vcm} ac 1

* the range is where the top gain at 1 Hz and at 10 MHz, the latter set by the transconductance,
* both stay within 1 dB of their values at vcm = 0.85 V. Each side is walked out in 20 mV steps
* and the edge interpolated between the last two points.
.control
set where = "vcm 0.85 V:"
op
source $ROOT/benches/balance_check.ctl
let rail = v(vdd) - 0.02
set rail = "$&rail"
ac dec 1 1 1e7
let low = vdb(out)[0]
let high = vdb(out)[7]
echo "icmr_gain_db = $&low"
echo "icmr_gain_10meg_db = $&high"
let low = low - 1
let high = high - 1
set low_floor = "$&low"
set high_floor = "$&high"

foreach side -1 1
  set vc = 0.85
  set last = 1
  set edge = 0
  while $edge = 0
    let step = $vc + $side * 0.02
    set vc = "$&step"
    if $vc < 0.02 or $vc > $rail
      echo "error: top gain within 1 dB up to the rail, side $side"
      quit 1
    end
    alterparam vcm = $vc
    reset
    set where = "vcm $vc V:"
    op
    source $ROOT/benches/balance_check.ctl
    ac dec 1 1 1e7
    let margin = vdb(out)[0] - $low_floor
    let margin_high = vdb(out)[7] - $high_floor
    if margin_high < margin
      let margin = margin_high
    end
    if margin < 0
      let edge = $vc - $side * 0.02 * margin / (margin - $last)
      set edge = "$&edge"
    end
    set last = "$&margin"
  end
  if $side < 0
    echo "vcm_min_v = $edge"
  else
    echo "vcm_max_v = $edge"
  end
end
quit 0
.endc
.end
