Offset of the front end at threshold 3

* supplies, references and bias
vdd vdda 0 {vdd}
vdig vdig 0 {vdd}
vtdc vtdc 0 {vdd}
vreft reft_src 0 {vref_top}
rreft reft_src reft 5
vrefb refb_src 0 {vref_bottom}
rrefb refb_src refb 5
ibias vdda ibias {ibias}

* rail sweep of 1.08 V +-32 mV, then the pad sweep of TAP3 +-20 mV, both at 0.5 mV/ns
* Each range spans more than 5 sigma of its offset. The lag at this rate is the same on
* the up and down sweeps, so it cancels in their average.
.param t3={vref_bottom + 3 * (vref_top - vref_bottom) / 7}
vrail rail_src 0 pwl(0 1.048 10n 1.048 138n 1.112 148n 1.112 276n 1.048)
rrail rail_src rail 10
vpad pad_src 0 pwl(0 {t3 - 0.02} 306n {t3 - 0.02} 386n {t3 + 0.02} 396n {t3 + 0.02} 476n {t3 - 0.02})
rpad pad_src pad 50

* pad selected from 286 ns through a real driver
vsel sel_a 0 pwl(0 0 286n 0 286.05n {vdd})
xselbuf mux_sel sel_a vdig 0 sg13g2_buf_1

xdut rail pad mux_sel reft refb ibias
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 bias_ok vdda 0 droop_monitor
.include circuits/droop_monitor.sp
.include circuits/comparator.sp
.include circuits/comparator_array.sp

* TDC load on the measured line
xtdc3 tdc3 therm3 vtdc 0 sg13g2_inv_1
cline3 therm3 0 30f

* trip referred to the rail
.meas tran rail_up find v(rail) when v(therm3)={vdd/2} rise=1 from=10n to=143n
.meas tran rail_down find v(rail) when v(therm3)={vdd/2} fall=1 from=143n to=286n
.meas tran rail_offset_mv param='((rail_up + rail_down) / 2 - 1.08) * 1e3'

* trip at the comparator input
.meas tran input_up find v(xdut.cmp_in) when v(therm3)={vdd/2} rise=1 from=306n to=391n
.meas tran input_down find v(xdut.cmp_in) when v(therm3)={vdd/2} fall=1 from=391n to=486n
.meas tran tap3 find v(xdut.tap3) at=391n
.meas tran offset_mv param='((input_up + input_down) / 2 - tap3) * 1e3'

* 1 ns maximum step
* The step limit only matters between trips, where every node moves slowly. Around a trip
* the error control takes far shorter steps.
.save v(rail) v(xdut.cmp_in) v(therm3) v(xdut.tap3)
.tran 10p 486n 0 1n
.end
