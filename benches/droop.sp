Droop through all eight thresholds with the logic in co-simulation

.param settle=1250n
.param fall_ns=40n
.param rise_ns=40n
.param after=100n
.param stop={settle + fall_ns + rise_ns + after}

* supplies, references and bias
vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
vtdc vtdc 0 {vdd}
vreft reft_src 0 {vref_top}
rreft reft_src reft 5
vrefb refb_src 0 {vref_bottom}
rrefb refb_src refb 5
ibias vdda ibias {ibias}

* rail droop through 10 ohm, pad idle through 50 ohm
vrail rail_src 0 pwl(0 1.26 {settle} 1.26 {settle + fall_ns} 0.92 {settle + fall_ns + rise_ns} 1.26)
rrail rail_src rail 10
vpad pad_src 0 0.6
rpad pad_src pad 50

xdut rail pad mux_sel reft refb ibias
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 bias_ok vdda 0 droop_monitor
.include circuits/droop_monitor.sp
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

* clock, reset, test mode and counter address
vclk clk_a 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
vrst rst_a 0 pwl(0 0 20n 0 20.05n {vdd})
vtest test_a 0 0
vaddr addr_a 0 0

* logic in co-simulation
* XSPICE bridges and d_cosim default to 1 ns delays, so every delay is set here.
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50e-12 t_fall=50e-12)
.model droop_logic d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["$ROOT/build/cosim/droop_logic.vvp"]

ain [addr_a addr_a addr_a addr_a therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 bias_ok test_a rst_a clk_a]
+ [addr3 addr2 addr1 addr0 line7 line6 line5 line4 line3 line2 line1 line0 bias_okd test_en rst_n clk] to_digital
alogic [addr3 addr2 addr1 addr0 line7 line6 line5 line4 line3 line2 line1 line0 bias_okd test_en rst_n clk]
+ [count7 count6 count5 count4 count3 count2 count1 count0 overflow direction code2 code1 code0 strobe mux_seld] droop_logic
aout [mux_seld] [mux_sel_a] to_analog

* real driver on the mux select
xselbuf mux_sel mux_sel_a vdig 0 sg13g2_buf_1

* analog supply power over the droop, rail current at 1.26 V
.meas tran ivdda avg i(vdd) from={settle - 100n} to={stop}
.meas tran supply_mw param='-ivdda * vdd * 1e3'
.meas tran irail find i(vrail) at={settle - 10n}
.meas tran rail_current_ua param='-irail * 1e6'

.tran 10p {stop} 0 100p
.control
run
eprvcd clk rst_n bias_okd line7 line6 line5 line4 line3 line2 line1 line0 strobe code2 code1 code0 direction overflow mux_seld > logic.vcd
quit
.endc
.end
