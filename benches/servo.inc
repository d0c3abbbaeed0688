.param vcm=0.85 servo_start=0

vdd vdd 0 {vdd}
iref vdd ibias 10u
xdut inp inn out ibias code0 code1 code2 vdd 0 gain_cell
cl out 0 {cload}

* the integrator drives inn until out equals x; tanh keeps inn within 100 mV of vcm
* rservo gives the integrator node a DC path, without which ngspice solves the loop only
* through gmin and, on a cell that balances poorly, falls back to a transient operating point.
* At 1e12 the extracted cell with a half-width pair still failed its DC solve at three corners.
gservo 0 int out xdut.x 1u
cservo int 0 1
rservo int 0 1e10
binn innservo 0 v = {vcm} + 0.1*tanh(v(int))
vinn inn innservo dc 0 ac {acn}
.nodeset v(int)={servo_start} v(inn)={vcm}
