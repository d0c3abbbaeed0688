code register timing of the XSPICE model
.param vdd=1.8 lead=0
.include code_register.inc

* every time is taken where a pin crosses vdd/2, and the clock crosses it at 10 ns and 20 ns
vclk clk 0 pulse(0 {vdd} 9.995n 10p 10p 4.99n 10n)
vhigh high 0 {vdd}
vlow low 0 0
vreset rst_n 0 pwl(0 0 2n 0 2.01n {vdd})

* delays and start state: no reset before 16 ns, so the code at 5 ns is the model's own
vreset_a rst_a 0 pwl(0 {vdd} 15.995n {vdd} 16.005n 0)
xdelay clk rst_a high high high high delay0 delay1 delay2 code_register
vdata_fall data_fall 0 pwl(0 {vdd} 11.995n {vdd} 12.005n 0)
xfall clk rst_n high data_fall low low fall0 fall1 fall2 code_register

* one input of each register changes lead before the 20 ns edge, which loads it or not
vdata_rise data_rise 0 pwl(0 0 {20n - lead - 5p} 0 {20n - lead + 5p} {vdd})
xdata_rise clk rst_n high data_rise low low data_rise0 data_rise1 data_rise2 code_register
vdata_drop data_drop 0 pwl(0 {vdd} {20n - lead - 5p} {vdd} {20n - lead + 5p} 0)
xdata_drop clk rst_n high data_drop low low data_drop0 data_drop1 data_drop2 code_register

* load raised over code 0 with data 1, and over code 1 with data 0
vload_one load_one 0 pwl(0 0 {20n - lead - 5p} 0 {20n - lead + 5p} {vdd})
xload_one clk rst_n load_one high low low load_one0 load_one1 load_one2 code_register
vload_zero load_zero 0 pwl(0 {vdd} 11.995n {vdd} 12.005n 0 {20n - lead - 5p} 0 {20n - lead + 5p} {vdd})
xload_zero clk rst_n load_zero data_fall low low load_zero0 load_zero1 load_zero2 code_register

* load dropped over code 0 with data 1
vdata_late data_late 0 pwl(0 0 11.995n 0 12.005n {vdd})
vload_off load_off 0 pwl(0 {vdd} {20n - lead - 5p} {vdd} {20n - lead + 5p} 0)
xload_off clk rst_n load_off data_late low low load_off0 load_off1 load_off2 code_register

* reset released with load and data 1
vrelease release 0 pwl(0 0 {20n - lead - 5p} 0 {20n - lead + 5p} {vdd})
xrelease clk release high high low low release0 release1 release2 code_register

.control
tran 1p 25n 0 1p
meas tran start0 find v(delay0) at=5n
meas tran start1 find v(delay1) at=5n
meas tran start2 find v(delay2) at=5n
let start_code = (start0 gt 0.9) + 2 * (start1 gt 0.9) + 4 * (start2 gt 0.9)
meas tran rise_at when v(delay0)=0.9 rise=1
meas tran reset_at when v(delay0)=0.9 fall=1
meas tran fall_at when v(fall0)=0.9 fall=1
let clock_to_rise_ns = (rise_at - 10n) * 1e9
let clock_to_fall_ns = (fall_at - 20n) * 1e9
let reset_to_pin_ns = (reset_at - 16n) * 1e9
echo "start_code = $&start_code"
echo "clock_to_rise_ns = $&clock_to_rise_ns"
echo "clock_to_fall_ns = $&clock_to_fall_ns"
echo "reset_to_pin_ns = $&reset_to_pin_ns"

* lead from 0.5 ns down to -0.1 ns in 5 ps steps
* the records are kept in the const plot, because destroy all removes every other plot
setplot const
let least = vector(6) * 0 + 1
let missed = vector(6) * 0
let broken = vector(6) * 0
let step = 0
while step le 120
  let lead = 0.5e-9 - step * 5e-12
  alterparam lead = $&lead
  reset
  destroy all
  tran 1p 25n 0 1p
  let taken = vector(6)
  let taken[0] = v(data_rise0)[length(time) - 1] gt 0.9
  let taken[1] = v(data_drop0)[length(time) - 1] lt 0.9
  let taken[2] = v(load_one0)[length(time) - 1] gt 0.9
  let taken[3] = v(load_zero0)[length(time) - 1] lt 0.9
  let taken[4] = v(load_off0)[length(time) - 1] lt 0.9
  let taken[5] = v(release0)[length(time) - 1] gt 0.9

  * a change taken below a lead that missed it leaves no set-up time
  let kind = 0
  while kind lt 6
    if taken[kind] eq 1
      if missed[kind] eq 1
        let broken[kind] = 1
      else
        let least[kind] = lead
      end
    else
      let missed[kind] = 1
    end
    let kind = kind + 1
  end
  let step = step + 1
end

if mean(broken) gt 0
  echo "error: a change was taken at a lead below one that missed it"
  quit 1
end
if mean(missed) lt 1
  echo "error: a change was taken at every lead"
  quit 1
end
if vecmax(least) gt 0.5e-9
  echo "error: a change was not taken at a lead of 0.5 ns"
  quit 1
end

let setup = least * 1e9
let setup_data_rise_ns = setup[0]
let setup_data_fall_ns = setup[1]
let setup_load_rise_one_ns = setup[2]
let setup_load_rise_zero_ns = setup[3]
let setup_load_fall_ns = setup[4]
let recovery_reset_ns = setup[5]
echo "setup_data_rise_ns = $&setup_data_rise_ns"
echo "setup_data_fall_ns = $&setup_data_fall_ns"
echo "setup_load_rise_one_ns = $&setup_load_rise_one_ns"
echo "setup_load_rise_zero_ns = $&setup_load_rise_zero_ns"
echo "setup_load_fall_ns = $&setup_load_fall_ns"
echo "recovery_reset_ns = $&recovery_reset_ns"
quit 0
.endc
.end
