* code pins held by sources; a bit at 1 turns its switches off
.param c0=1 c1=1 c2=1
vc0 code0 0 {c0*vdd}
vc1 code1 0 {c1*vdd}
vc2 code2 0 {c2*vdd}
