Late bias and short test-mode pulses with the logic in co-simulation

* IBIAS ramps up over 1 us after reset, then 2 ns TEST_EN pulses land at eight clock phases.
* The rail stays at 1.26 V, where THERM7 has the least margin, and no strobe may appear.
* BIAS_OK rises some 30% of the way up the ramp, and the settle blank runs 256 clocks
* after that. The first pulse comes well after the blank, so the logic is open for it.
.param ramp_start=100n
.param ramp=1u
.param first_pulse=1600n
.param spacing=80.5n
.param stop={first_pulse + 8 * spacing}

vrail rail_src 0 1.26
vpad pad_src 0 0.6
ibias vdda ibias pwl(0 0 {ramp_start} 0 {ramp_start + ramp} {ibias})
* one 2 ns pulse every 80.5 ns, so eight pulses fall at eight clock phases before the stop
* A pulse that the logic sees moves MUX_SEL for one clock, and its mux blank ends about
* 50 ns after the pulse, so the lines are watched for some 30 ns before the next one.
vtest test_a 0 pulse(0 {vdd} {first_pulse} 50p 50p 1.95n {spacing})
vcount count_a 0 0
vaddr0 addr_a0 0 0
vaddr1 addr_a1 0 0
vaddr2 addr_a2 0 0
vaddr3 addr_a3 0 0
.include benches/frontend_logic.inc

* time at which the logic first sees the bias
.meas tran bias_ok_time when v(bias_ok)={vdd/2} rise=1
.meas tran first_select_time when v(mux_sel)={vdd/2} rise=1 from={first_pulse}

* KLU solver, 1 ns maximum step
.options klu
.save v(bias_ok) v(mux_sel)
.tran 10p {stop} 0 1n
.control
run
eprvcd clk rst_n bias_okd line7 line6 line5 line4 line3 line2 line1 line0 strobe code2 code1 code0 direction overflow mux_seld test_en > logic.vcd
quit
.endc
.end
