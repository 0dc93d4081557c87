Rail thresholds of the whole front end

* reference feeds, 5 ohm each unless a run sets them
.param reft_ohm=5
.param refb_ohm=5

* supplies, references and bias
vdd vdda 0 {vdd}
vtdc vtdc 0 {vdd}
vreft reft_src 0 {vref_top}
rreft reft_src reft {reft_ohm}
vrefb refb_src 0 {vref_bottom}
rrefb refb_src refb {refb_ohm}
ibias vdda ibias {ibias}

* rail swept at 0.5 mV/ns from 0.94 to 1.26 V and back, through 10 ohm
vrail rail_src 0 pwl(0 0.94 40n 0.94 680n 1.26 720n 1.26 1360n 0.94)
rrail rail_src rail 10
vpad pad_src 0 0.6
rpad pad_src pad 50
vsel mux_sel 0 0

xdut rail pad mux_sel reft refb ibias
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 bias_ok vdda 0 droop_monitor
.include circuits/droop_monitor.sp
.include circuits/comparator.sp
.include circuits/comparator_array.sp

* TDC inputs on their own supply
xtdc0 tdc0 therm0 vtdc 0 sg13g2_inv_1
cline0 therm0 0 30f
xtdc1 tdc1 therm1 vtdc 0 sg13g2_inv_1
cline1 therm1 0 30f
xtdc2 tdc2 therm2 vtdc 0 sg13g2_inv_1
cline2 therm2 0 30f
xtdc3 tdc3 therm3 vtdc 0 sg13g2_inv_1
cline3 therm3 0 30f
xtdc4 tdc4 therm4 vtdc 0 sg13g2_inv_1
cline4 therm4 0 30f
xtdc5 tdc5 therm5 vtdc 0 sg13g2_inv_1
cline5 therm5 0 30f
xtdc6 tdc6 therm6 vtdc 0 sg13g2_inv_1
cline6 therm6 0 30f
xtdc7 tdc7 therm7 vtdc 0 sg13g2_inv_1
cline7 therm7 0 30f

* rail value at each crossing, up and down averaged to cancel the lag
.meas tran up0 find v(rail) when v(therm0)={vdd/2} rise=1 from=40n to=700n
.meas tran down0 find v(rail) when v(therm0)={vdd/2} fall=1 from=700n to=1360n
.meas tran error0_mv param='((up0 + down0) / 2 - 0.96) * 1e3'
.meas tran up1 find v(rail) when v(therm1)={vdd/2} rise=1 from=40n to=700n
.meas tran down1 find v(rail) when v(therm1)={vdd/2} fall=1 from=700n to=1360n
.meas tran error1_mv param='((up1 + down1) / 2 - 1.00) * 1e3'
.meas tran up2 find v(rail) when v(therm2)={vdd/2} rise=1 from=40n to=700n
.meas tran down2 find v(rail) when v(therm2)={vdd/2} fall=1 from=700n to=1360n
.meas tran error2_mv param='((up2 + down2) / 2 - 1.04) * 1e3'
.meas tran up3 find v(rail) when v(therm3)={vdd/2} rise=1 from=40n to=700n
.meas tran down3 find v(rail) when v(therm3)={vdd/2} fall=1 from=700n to=1360n
.meas tran error3_mv param='((up3 + down3) / 2 - 1.08) * 1e3'
.meas tran up4 find v(rail) when v(therm4)={vdd/2} rise=1 from=40n to=700n
.meas tran down4 find v(rail) when v(therm4)={vdd/2} fall=1 from=700n to=1360n
.meas tran error4_mv param='((up4 + down4) / 2 - 1.12) * 1e3'
.meas tran up5 find v(rail) when v(therm5)={vdd/2} rise=1 from=40n to=700n
.meas tran down5 find v(rail) when v(therm5)={vdd/2} fall=1 from=700n to=1360n
.meas tran error5_mv param='((up5 + down5) / 2 - 1.16) * 1e3'
.meas tran up6 find v(rail) when v(therm6)={vdd/2} rise=1 from=40n to=700n
.meas tran down6 find v(rail) when v(therm6)={vdd/2} fall=1 from=700n to=1360n
.meas tran error6_mv param='((up6 + down6) / 2 - 1.20) * 1e3'
.meas tran up7 find v(rail) when v(therm7)={vdd/2} rise=1 from=40n to=700n
.meas tran down7 find v(rail) when v(therm7)={vdd/2} fall=1 from=700n to=1360n
.meas tran error7_mv param='((up7 + down7) / 2 - 1.24) * 1e3'
.meas tran threshold_error_mv param='max(max(max(max(max(max(max(abs(error0_mv), abs(error1_mv)), abs(error2_mv)), abs(error3_mv)), abs(error4_mv)), abs(error5_mv)), abs(error6_mv)), abs(error7_mv))'

.tran 10p 1360n 0 200p
.end
