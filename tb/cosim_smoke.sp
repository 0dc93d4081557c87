Droop logic co-simulation smoke test

* Timing
.param vdd=1.2
.param edge=50p
.param release=10n
.param droop=1201.3n
.param step=4.7n
.param bottom={droop + 7 * step + 2 * step}

* Clock, reset, bias and test inputs
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {2n - edge} 4n)
vrst rst_n 0 pwl(0 0 {release} 0 {release + edge} {vdd})
vbias bias_ok 0 pwl(0 0 5n 0 {5n + edge} {vdd})
vtest test_en 0 0
vcount count_en 0 0
va3 addr3 0 0
va2 addr2 0 0
va1 addr1 0 0
va0 addr0 0 0

* Lines fall 7 to 0 and rise 0 to 7, 4.7 ns apart
.param fall7={droop}
.param fall6={droop + step}
.param fall5={droop + 2 * step}
.param fall4={droop + 3 * step}
.param fall3={droop + 4 * step}
.param fall2={droop + 5 * step}
.param fall1={droop + 6 * step}
.param fall0={droop + 7 * step}
.param rise0={bottom}
.param rise1={bottom + step}
.param rise2={bottom + 2 * step}
.param rise3={bottom + 3 * step}
.param rise4={bottom + 4 * step}
.param rise5={bottom + 5 * step}
.param rise6={bottom + 6 * step}
.param rise7={bottom + 7 * step}
vt7 therm7 0 pwl(0 {vdd} {fall7} {vdd} {fall7 + edge} 0 {rise7} 0 {rise7 + edge} {vdd})
vt6 therm6 0 pwl(0 {vdd} {fall6} {vdd} {fall6 + edge} 0 {rise6} 0 {rise6 + edge} {vdd})
vt5 therm5 0 pwl(0 {vdd} {fall5} {vdd} {fall5 + edge} 0 {rise5} 0 {rise5 + edge} {vdd})
vt4 therm4 0 pwl(0 {vdd} {fall4} {vdd} {fall4 + edge} 0 {rise4} 0 {rise4 + edge} {vdd})
vt3 therm3 0 pwl(0 {vdd} {fall3} {vdd} {fall3 + edge} 0 {rise3} 0 {rise3 + edge} {vdd})
vt2 therm2 0 pwl(0 {vdd} {fall2} {vdd} {fall2 + edge} 0 {rise2} 0 {rise2 + edge} {vdd})
vt1 therm1 0 pwl(0 {vdd} {fall1} {vdd} {fall1 + edge} 0 {rise1} 0 {rise1 + edge} {vdd})
vt0 therm0 0 pwl(0 {vdd} {fall0} {vdd} {fall0 + edge} 0 {rise0} 0 {rise0 + edge} {vdd})

* Bridges and logic
* XSPICE bridges and d_cosim default to 1 ns delays, so every delay is set here.
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50e-12 t_fall=50e-12)
.model droop_logic d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["$ROOT/build/cosim/droop_logic.vvp"]

ain [count_en addr3 addr2 addr1 addr0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bias_ok test_en rst_n clk]
+ [d_count_en d_addr3 d_addr2 d_addr1 d_addr0 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ d_bias_ok d_test_en d_rst_n d_clk] to_digital

alogic [d_count_en d_addr3 d_addr2 d_addr1 d_addr0 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ d_bias_ok d_test_en d_rst_n d_clk]
+ [d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_overflow d_direction d_code2 d_code1 d_code0 d_strobe d_mux_sel] droop_logic

aout [d_overflow d_direction d_code2 d_code1 d_code0 d_strobe d_mux_sel]
+ [overflow direction code2 code1 code0 strobe mux_sel] to_analog

.control
set num_threads=1
tran 50p 1500n

* Save the digital outputs and their analog copies
eprvcd d_clk d_rst_n d_bias_ok d_therm7 d_therm6 d_therm5 d_therm4 d_therm3 d_therm2 d_therm1 d_therm0
+ d_strobe d_code2 d_code1 d_code0 d_direction d_overflow d_mux_sel > cosim_smoke.vcd
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt v(clk) v(strobe) v(code2) v(code1) v(code0) v(direction) v(overflow) v(mux_sel)

* Sample the strobe in the middle of every clock from the droop on
let strobes = 0
let cycle = 0
while cycle < 75
  let sample_time = 1200n + cycle * 4n + 2.5n
  meas tran strobe_level find v(strobe) at=$&sample_time
  if strobe_level gt 0.6
    meas tran code_level2 find v(code2) at=$&sample_time
    meas tran code_level1 find v(code1) at=$&sample_time
    meas tran code_level0 find v(code0) at=$&sample_time
    meas tran direction_level find v(direction) at=$&sample_time
    let event_code = 4 * (code_level2 gt 0.6) + 2 * (code_level1 gt 0.6) + (code_level0 gt 0.6)
    let event_direction = direction_level gt 0.6
    echo "strobe at $&sample_time s: code $&event_code direction $&event_direction"
    let strobes = strobes + 1
  end
  let cycle = cycle + 1
end

* Delay from the clock edge to the first strobe, both at half swing
meas tran strobe_rise when v(strobe)=0.6 rise=1
let clock_to_strobe = strobe_rise - floor(strobe_rise / 4n) * 4n - 25p
echo "clock_to_strobe = $&clock_to_strobe"
echo "strobes = $&strobes"
.endc

.end
