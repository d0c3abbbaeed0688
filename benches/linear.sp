gain cell 1 dB compression, top code
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
.include code_pins.inc
vinp inp 0 dc {vcm} sin({vcm} 0.1m 10k)

* The sine rides on inp at 10 kHz, where the 1 F servo is frozen and the output pole is still far
* off. Each transient lasts two periods and the fundamental is taken by a DFT over the second.
* The gain at 0.1 mV is the reference. From 1 mV the amplitude rises in steps of 2^(1/4) until
* the gain is 1 dB under it, and the 1 dB point is interpolated in log amplitude.
.control
set where = "vcm 0.85 V:"
op
source $ROOT/benches/balance_check.ctl
let offset = v(inp)
set offset = "$&offset"
set amplitude = 1e-4
set steps = 0
set limit = 32
set reference = 0
set last_amplitude = 0
set last_margin = 0
set edge = 0
while $edge = 0
  if $steps > $limit
    echo "error: gain still within 1 dB of its value at 0.1 mV after $limit steps, up to $last_amplitude V"
    quit 1
  end
  alter @vinp[sin] = [ $offset $amplitude 1e4 ]
  tran 0.25u 200u 0 0.25u
  linearize v(out)

  * one whole period without its endpoint, less its mean, so that no dc leaks into the cosine term
  let half = (length(time) - 1) / 2
  let last = length(time) - 2
  let t = time[half, last]
  let vout = v(out)[half, last] - mean(v(out)[half, last])
  let in_phase = 2 * mean(vout * sin(2 * pi * 1e4 * t))
  let quadrature = 2 * mean(vout * cos(2 * pi * 1e4 * t))
  let gain = 20 * log10(sqrt(in_phase^2 + quadrature^2) / $amplitude)
  echo "step $steps: $amplitude V, $&gain dB"

  if $steps = 0
    set reference = "$&gain"
    set amplitude = 1e-3
  else
    let margin = gain - $reference + 1
    if margin < 0
      if $steps = 1
        echo "error: gain already more than 1 dB under its value at 0.1 mV at $amplitude V"
        quit 1
      end
      let edge = $last_amplitude * ($amplitude / $last_amplitude) ^ ($last_margin / ($last_margin - margin))
      set edge = "$&edge"
    end
    set last_amplitude = $amplitude
    set last_margin = "$&margin"
    let amplitude = $amplitude * 2 ^ 0.25
    set amplitude = "$&amplitude"
  end
  let steps = $steps + 1
  set steps = "$&steps"
end
let vid_mv = $edge * 1e3
let vout_mv = vid_mv * 10 ^ (($reference - 1) / 20)
echo "gain_ref_db = $reference"
echo "vid_1db_mv = $&vid_mv"
echo "vout_1db_mv = $&vout_mv"
quit 0
.endc
.end
