* Front end with the logic in co-simulation
* The including deck supplies rail_src, pad_src, test_a, count_a, addr_a0 to addr_a3 and the IBIAS source.

* supplies and references
vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
vtdc vtdc 0 {vdd}
vreft reft_src 0 {vref_top}
rreft reft_src reft 5
vrefb refb_src 0 {vref_bottom}
rrefb refb_src refb 5

* rail through 10 ohm, pad through 50 ohm
rrail rail_src rail 10
rpad pad_src pad 50

xdut rail pad mux_sel reft refb ibias
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 bias_ok vdda 0 droop_monitor
.include circuits/droop_monitor.sp
.include circuits/comparator.sp
.include circuits/comparator_array.sp

* TDC inputs on every line, on their own supply
xtdc0 tdc0 therm0 vtdc 0 sg13g2_inv_1
xtdc1 tdc1 therm1 vtdc 0 sg13g2_inv_1
xtdc2 tdc2 therm2 vtdc 0 sg13g2_inv_1
xtdc3 tdc3 therm3 vtdc 0 sg13g2_inv_1
xtdc4 tdc4 therm4 vtdc 0 sg13g2_inv_1
xtdc5 tdc5 therm5 vtdc 0 sg13g2_inv_1
xtdc6 tdc6 therm6 vtdc 0 sg13g2_inv_1
xtdc7 tdc7 therm7 vtdc 0 sg13g2_inv_1
cline0 therm0 0 30f
cline1 therm1 0 30f
cline2 therm2 0 30f
cline3 therm3 0 30f
cline4 therm4 0 30f
cline5 therm5 0 30f
cline6 therm6 0 30f
cline7 therm7 0 30f

* clock and reset
vclk clk_a 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vrst rst_a 0 pwl(0 0 20n 0 20.05n {vdd})

* logic in co-simulation
* XSPICE bridges and d_cosim default to 1 ns delays, so every delay is set here.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)
.model droop_logic d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["$ROOT/build/cosim/droop_logic.vvp"]

ain [count_a addr_a3 addr_a2 addr_a1 addr_a0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bias_ok test_a rst_a clk_a]
+ [count_en count_addr3 count_addr2 count_addr1 count_addr0 line7 line6 line5 line4 line3 line2 line1 line0
+ bias_okd test_en rst_n clk] to_digital
alogic [count_en count_addr3 count_addr2 count_addr1 count_addr0 line7 line6 line5 line4 line3 line2 line1 line0
+ bias_okd test_en rst_n clk]
+ [count_data15 count_data14 count_data13 count_data12 count_data11 count_data10 count_data9 count_data8
+ count_data7 count_data6 count_data5 count_data4 count_data3 count_data2 count_data1 count_data0
+ overflow direction code2 code1 code0 strobe mux_seld] droop_logic
aout [mux_seld] [mux_sel_a] to_analog

* real driver on the mux select
xselbuf mux_sel mux_sel_a vdig 0 sg13g2_buf_1
