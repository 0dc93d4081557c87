Test-mode triangle on the pad with the logic in co-simulation

.param start=1060n
.param half=500n

* test mode from reset, rail quiet, pad triangle of 0.60 to 0.87 V in 1 us
* The triangle starts as the logic's settle blank ends, 256 clocks after reset.
vrail rail_src 0 1.2
vpad pad_src 0 pwl(0 0.6 {start} 0.6 {start + half} 0.87 {start + 2 * half} 0.6)
vtest test_a 0 {vdd}
vcount count_a 0 0
ibias vdda ibias {ibias}
.include benches/triangle_readout.inc
.include benches/frontend_logic.inc

* KLU solver, 1 ns maximum step
.options klu
.save v(pad)
.tran 10p {readout_stop} 0 1n
.control
run
eprvcd clk rst_n bias_okd strobe code2 code1 code0 direction overflow mux_seld
+ count_addr3 count_addr2 count_addr1 count_addr0
+ count_data15 count_data14 count_data13 count_data12 count_data11 count_data10 count_data9 count_data8
+ count_data7 count_data6 count_data5 count_data4 count_data3 count_data2 count_data1 count_data0 > logic.vcd
quit
.endc
.end
