Droop through all eight thresholds with the logic in co-simulation

.param settle=1160n
.param fall_ns=40n
.param rise_ns=40n
.param after=100n
.param stop={settle + fall_ns + rise_ns + after}

* rail droop, pad idle, normal mode
* The logic's settle blank ends 256 clocks after reset, near 1.06 us, so the 100 ns at
* 1.26 V ahead of the fall lie entirely after it.
vrail rail_src 0 pwl(0 1.26 {settle} 1.26 {settle + fall_ns} 0.92 {settle + fall_ns + rise_ns} 1.26)
vpad pad_src 0 0.6
vtest test_a 0 0
vcount count_a 0 0
vaddr0 addr_a0 0 0
vaddr1 addr_a1 0 0
vaddr2 addr_a2 0 0
vaddr3 addr_a3 0 0
ibias vdda ibias {ibias}
.include benches/frontend_logic.inc

* analog supply power over the droop, rail current at 1.26 V
.meas tran ivdda avg i(vdd) from={settle - 100n} to={stop}
.meas tran supply_mw param='-ivdda * vdd * 1e3'
.meas tran irail find i(vrail) at={settle - 10n}
.meas tran rail_current_ua param='-irail * 1e6'

* KLU solver, 1 ns maximum step
.options klu
.save i(vdd) i(vrail)
.tran 10p {stop} 0 1n
.control
run
eprvcd clk rst_n bias_okd line7 line6 line5 line4 line3 line2 line1 line0 strobe code2 code1 code0 direction overflow mux_seld > logic.vcd
quit
.endc
.end
