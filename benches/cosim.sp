gain cell gain at every code set by the code register, against the ac gain
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* typical supply and load for a run on its own, which signoff overrides after the deck
.param vdd=1.8 cload=1p
.include ../cells/gain_cell.spice
.param acn=0
.include servo.inc
.include code_register.inc

* 100 uV puts about 10 mV on the output at the top code, which then reads 0.0003 dB below its
* small-signal gain at tt; 1 mV already reads 0.035 dB low and 3 mV 0.31 dB low
.param amplitude=100u frequency=100k window=25u settle=5u reverse=0
.csparam frequency={frequency} window={window} settle={settle}
vinp inp 0 dc {vcm} sin({vcm} {amplitude} {frequency}) ac 1

* one code a window, loaded 1 us after the data change; reverse=1 clocks 7 down to 0
vclk clk 0 pulse(0 {vdd} 1u 1n 1n {window/2} {window})
vreset rst_n 0 pwl(0 0 0.5u 0 0.501u {vdd})
vload load 0 {vdd}
vdata0 data0 0 pulse({reverse*vdd} {(1-reverse)*vdd} {window} 1n 1n {window-1n} {2*window})
vdata1 data1 0 pulse({reverse*vdd} {(1-reverse)*vdd} {2*window} 1n 1n {2*window-1n} {4*window})
vdata2 data2 0 pulse({reverse*vdd} {(1-reverse)*vdd} {4*window} 1n 1n {4*window-1n} {8*window})
xregister clk rst_n load data0 data1 data2 loaded0 loaded1 loaded2 code_register

* the code pins follow the register, or c0 to c2 for the ac runs
.param direct=0 c0=0 c1=0 c2=0
bcode0 code0 0 v = direct*c0*vdd + (1-direct)*v(loaded0)
bcode1 code1 0 v = direct*c1*vdd + (1-direct)*v(loaded1)
bcode2 code2 0 v = direct*c2*vdd + (1-direct)*v(loaded2)

.control
set where = "register in reset:"
op
source $ROOT/benches/balance_check.ctl
* eight windows
let stop = 8 * window
set stop = "$&stop"
tran 100n $stop 0 100n
let last = time[length(time) - 1]
if last lt $stop - 1e-9
  echo "error: the transient ended at $&last s, inside the last window"
  quit 1
end

* output and input amplitude over the last two periods of each window; the mean is taken off
* first, because meas keeps too few digits of an rms to subtract it
* code pins are read against 0.9 V, inside the rails of every supply from 1.62 to 1.98 V
let half = 0.9
let transient = vector(8)
let order = vector(8)
let out_of_order = 0
let window_index = 0
while window_index lt 8
  let start = window_index * window + settle
  let stop = (window_index + 1) * window
  let sample = stop - 1u
  let given_at = window_index * window + 0.5u

  * a measure that fails leaves its sentinel of -1, and the run ends
  let bit0 = -1
  let bit1 = -1
  let bit2 = -1
  let given0 = -1
  let given1 = -1
  let given2 = -1
  let out_rms = -1
  let in_rms = -1
  meas tran bit0 find v(code0) at=$&sample
  meas tran bit1 find v(code1) at=$&sample
  meas tran bit2 find v(code2) at=$&sample
  meas tran given0 find v(data0) at=$&given_at
  meas tran given1 find v(data1) at=$&given_at
  meas tran given2 find v(data2) at=$&given_at
  meas tran out_mean avg v(out) from=$&start to=$&stop
  meas tran in_mean avg v(inp) from=$&start to=$&stop
  let out_swing = v(out) - out_mean
  let in_swing = v(inp) - in_mean
  meas tran out_rms rms out_swing from=$&start to=$&stop
  meas tran in_rms rms in_swing from=$&start to=$&stop
  let measured = (bit0 ge 0) * (bit1 ge 0) * (bit2 ge 0) * (given0 ge 0) * (given1 ge 0) * (given2 ge 0)
  let measured = measured * (out_rms ge 0) * (in_rms ge 0)
  if measured eq 0
    echo "error: window $&window_index: a code bit, a data bit or an amplitude could not be measured"
    quit 1
  end
  let loaded = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)

  * the code at the cell against the data that the register was given for this window
  let given = (given0 gt half) + 2 * (given1 gt half) + 4 * (given2 gt half)
  let out_of_order = out_of_order + (loaded ne given)

  let out_amplitude = sqrt(2) * out_rms
  let in_amplitude = sqrt(2) * in_rms
  if out_amplitude lt 1e-4
    echo "error: window $&window_index: no output swing to measure at code $&loaded"
    quit 1
  end
  let out_mv = out_amplitude * 1e3
  let in_mv = in_amplitude * 1e3
  echo "window $&window_index code $&loaded out_mv $&out_mv in_mv $&in_mv"
  let transient[window_index] = 20 * log10(out_amplitude / in_amplitude)
  let order[window_index] = loaded
  let window_index = window_index + 1
end

* the register must have loaded each code once
let seen = vector(8) * 0
let window_index = 0
while window_index lt 8
  let code = order[window_index]
  let seen[code] = seen[code] + 1
  let window_index = window_index + 1
end
let missing = 0
let code = 0
while code lt 8
  if seen[code] ne 1
    let missing = missing + 1
  end
  let code = code + 1
end
if missing gt 0
  echo "error: the register did not load each code once"
  quit 1
end
echo "codes_out_of_order = $&out_of_order"

* small-signal gain at the sine's frequency, code pins set directly; the figures cross from the
* transient's plot to each ac plot as strings
set worst = 0
foreach window_index 0 1 2 3 4 5 6 7
  setplot tran1
  let code = order[$window_index]
  let tran_gain = transient[$window_index]
  set code = "$&code"
  set tran_gain = "$&tran_gain"
  let bit = code % 2
  alterparam c0 = $&bit
  let bit = floor(code / 2) % 2
  alterparam c1 = $&bit
  let bit = floor(code / 4)
  alterparam c2 = $&bit
  alterparam direct = 1
  reset
  set where = "code $code:"
  op
  source $ROOT/benches/balance_check.ctl
  ac lin 1 $&frequency $&frequency
  let error = -1
  let ac_gain = vdb(out)
  let error = abs(($tran_gain) - ac_gain)
  if error lt 0
    echo "error: code $code: no ac gain to compare"
    quit 1
  end
  echo "gain_tran_db_code$code = $tran_gain"
  echo "gain_ac_db_code$code = $&ac_gain"
  if error gt $worst
    set worst = "$&error"
  end
end
echo "gain_error_db = $worst"
quit 0
.endc
.end
