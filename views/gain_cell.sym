v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist gain_cell"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -140 -80 140 {}
L 4 -80 -140 160 0 {}
L 4 -80 140 160 0 {}
L 4 -120 -80 -80 -80 {}
L 4 -120 -60 -80 -60 {}
L 4 160 0 200 0 {}
L 4 -120 0 -80 0 {}
L 4 -120 40 -80 40 {}
L 4 -120 60 -80 60 {}
L 4 -120 80 -80 80 {}
L 4 20 -120 20 -81.66667 {}
L 4 20 81.66667 20 120 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
B 5 197.5 -2.5 202.5 2.5 {name=out dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibias dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=code0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=code1 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=code2 dir=in}
B 5 17.5 -122.5 22.5 -117.5 {name=vdd dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=vss dir=inout}
T {inp} -75 -86 0 0 0.2 0.2 {}
T {inn} -75 -66 0 0 0.2 0.2 {}
T {out} 140 -6 0 1 0.2 0.2 {}
T {ibias} -75 -6 0 0 0.2 0.2 {}
T {code0} -75 34 0 0 0.2 0.2 {}
T {code1} -75 54 0 0 0.2 0.2 {}
T {code2} -75 74 0 0 0.2 0.2 {}
T {vdd} 25 -106 0 0 0.2 0.2 {}
T {vss} 25 94 0 0 0.2 0.2 {}
T {@symname} -10 -8 0 0 0.25 0.25 {}
T {@name} -80 -162 0 0 0.25 0.25 {}
