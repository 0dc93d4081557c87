eprvcd probe for the VCD reader
vclk clk 0 pulse(0 1.2 1n 30p 30p 1.97n 4n)
vdata data 0 pulse(0 1.2 4n 30p 30p 7n 20n)
aadc [clk data] [dclk ddata] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
aflop ddata dclk nset nreset q qb flop
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
ainv q qn inv
.model inv d_inverter(rise_delay=10p fall_delay=10p)
.control
set num_threads=1
tran 10p 30n
eprvcd dclk ddata q qn > logic.vcd
.endc
.end
