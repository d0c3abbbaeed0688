v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_cell is left undefined in the netlist, so cells/gain_cell.spice
and the sky130 models must be included to simulate it.} 0 360 0 0 0.25 0.25 {}
C {gain_cell.sym} 400 0 0 0 {name=x1}
C {lab_pin.sym} 280 -80 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 280 -60 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 280 0 0 0 {name=p3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 280 40 0 0 {name=p4 sig_type=std_logic lab=code0}
C {lab_pin.sym} 280 60 0 0 {name=p5 sig_type=std_logic lab=code1}
C {lab_pin.sym} 280 80 0 0 {name=p6 sig_type=std_logic lab=code2}
C {lab_pin.sym} 600 0 0 1 {name=p7 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 -120 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 120 0 1 {name=p9 sig_type=std_logic lab=vss}
C {vsource.sym} 0 260 0 0 {name=vdd value=1.8 savecurrent=false}
C {lab_pin.sym} 0 230 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {gnd.sym} 0 290 0 0 {name=l1 lab=GND}
C {vsource.sym} 100 260 0 0 {name=vvss value=0 savecurrent=false}
C {lab_pin.sym} 100 230 0 0 {name=p11 sig_type=std_logic lab=vss}
C {gnd.sym} 100 290 0 0 {name=l2 lab=GND}
C {vsource.sym} 200 260 0 0 {name=vinp value=0.85 savecurrent=false}
C {lab_pin.sym} 200 230 0 0 {name=p12 sig_type=std_logic lab=inp}
C {gnd.sym} 200 290 0 0 {name=l3 lab=GND}
C {vsource.sym} 300 260 0 0 {name=vinn value=0.85 savecurrent=false}
C {lab_pin.sym} 300 230 0 0 {name=p13 sig_type=std_logic lab=inn}
C {gnd.sym} 300 290 0 0 {name=l4 lab=GND}
C {isource.sym} 400 260 0 0 {name=iref value=10u}
C {lab_pin.sym} 400 230 0 0 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 290 0 0 {name=p15 sig_type=std_logic lab=ibias}
C {vsource.sym} 500 260 0 0 {name=vc0 value=1.8 savecurrent=false}
C {lab_pin.sym} 500 230 0 0 {name=p16 sig_type=std_logic lab=code0}
C {gnd.sym} 500 290 0 0 {name=l5 lab=GND}
C {vsource.sym} 600 260 0 0 {name=vc1 value=1.8 savecurrent=false}
C {lab_pin.sym} 600 230 0 0 {name=p17 sig_type=std_logic lab=code1}
C {gnd.sym} 600 290 0 0 {name=l6 lab=GND}
C {vsource.sym} 700 260 0 0 {name=vc2 value=1.8 savecurrent=false}
C {lab_pin.sym} 700 230 0 0 {name=p18 sig_type=std_logic lab=code2}
C {gnd.sym} 700 290 0 0 {name=l7 lab=GND}
C {capa.sym} 800 260 0 0 {name=cl m=1 value=1p}
C {lab_pin.sym} 800 230 0 0 {name=p19 sig_type=std_logic lab=out}
C {gnd.sym} 800 290 0 0 {name=l8 lab=GND}
