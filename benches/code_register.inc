* gain code register in XSPICE digital models, the behaviour of rtl/code_register.v

.subckt code_register clk rst_n load data0 data1 data2 code0 code1 code2
aadc [clk rst_n load data0 data1 data2] [dclk drst_n dload ddata0 ddata1 ddata2] register_adc
areset drst_n dreset register_inverter
ahold dload dhold register_inverter

* next state: load ? data : code
aload0 [dload ddata0] dnew0 register_and
akeep0 [dhold dcode0] dkeep0 register_and
anext0 [dnew0 dkeep0] dnext0 register_or
aflop0 dnext0 dclk null dreset dcode0 dcode0_n register_flop

aload1 [dload ddata1] dnew1 register_and
akeep1 [dhold dcode1] dkeep1 register_and
anext1 [dnew1 dkeep1] dnext1 register_or
aflop1 dnext1 dclk null dreset dcode1 dcode1_n register_flop

aload2 [dload ddata2] dnew2 register_and
akeep2 [dhold dcode2] dkeep2 register_and
anext2 [dnew2 dkeep2] dnext2 register_or
aflop2 dnext2 dclk null dreset dcode2 dcode2_n register_flop

adac [dcode0 dcode1 dcode2] [code0 code1 code2] register_dac

* one threshold at mid-supply, so that a clock edge never passes through the unknown state
.model register_adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model register_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model register_inverter d_inverter(rise_delay=100p fall_delay=100p)
.model register_and d_and(rise_delay=100p fall_delay=100p)
.model register_or d_or(rise_delay=100p fall_delay=100p)
.model register_flop d_dff(clk_delay=200p reset_delay=200p ic=0)
.ends code_register
