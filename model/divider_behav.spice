.subckt divider in divn4 divn3 divn2 divn1 divn0 out vdd vss
Asample [in] [clk] sample
Acount clk div counter
Adrive [div] [div_drive] drive
Rout div_drive out 1k
.model sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model counter d_fdiv div_factor=16 high_cycles=8 i_count=0 rise_delay=1p fall_delay=1p
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
Rmodulus4 divn4 vss 1meg
Rmodulus3 divn3 vss 1meg
Rmodulus2 divn2 vss 1meg
Rmodulus1 divn1 vss 1meg
Rmodulus0 divn0 vss 1meg
.ends
