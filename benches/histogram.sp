Rail counting over two droops with the logic in co-simulation

* The logic's settle blank ends 256 clocks after reset, near 1.06 us. count_en rises
* after it, so the window opens on the clear at count_en's rise.
.param count_start=1070n
.param first=1100n
.param slope=8.5e6
.param hold=10n
.param gap=30n
* droop to 1.10 V, through thresholds 7 to 4, and back
.param first_down={0.16 / slope}
.param second={first + 2 * first_down + hold + gap}
* droop to 0.93 V, through every threshold, and back
.param second_down={0.33 / slope}
.param count_stop={second + 2 * second_down + hold + 40n}

vrail rail_src 0 pwl(0 1.26 {first} 1.26 {first + first_down} 1.10 {first + first_down + hold} 1.10
+ {first + 2 * first_down + hold} 1.26 {second} 1.26 {second + second_down} 0.93
+ {second + second_down + hold} 0.93 {second + 2 * second_down + hold} 1.26)
vpad pad_src 0 0.6
vtest test_a 0 0
vcount count_a 0 pwl(0 0 {count_start} 0 {count_start + 50p} {vdd} {count_stop} {vdd} {count_stop + 50p} 0)
ibias vdda ibias {ibias}
.include benches/histogram_readout.inc
.include benches/frontend_logic.inc

* KLU solver, 1 ns maximum step
.options klu
.save v(rail) v(xdut.cmp_in)
.tran 10p {readout_stop} 0 1n
.control
run
eprvcd clk rst_n bias_okd count_en line7 line6 line5 line4 line3 line2 line1 line0
+ strobe code2 code1 code0 direction overflow mux_seld
+ count_addr3 count_addr2 count_addr1 count_addr0
+ count_data15 count_data14 count_data13 count_data12 count_data11 count_data10 count_data9 count_data8
+ count_data7 count_data6 count_data5 count_data4 count_data3 count_data2 count_data1 count_data0 > logic.vcd
quit
.endc
.end
