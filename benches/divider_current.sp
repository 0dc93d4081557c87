Divider current, ratio and settling into the input mux

* Drive supplies and controls
vdd vdd 0 {vdd}
vsel sel 0 0
vpad padsource 0 0.735
rpad padsource pad 50

* Step rail by 20 mV at 5 ns
vrail railsource 0 pwl(0 1.26 5n 1.26 5.03n 1.24)
rrail railsource rail 10

* Load divider with mux and comparators
xdiv rail div 0 divider
xmux div pad sel out vdd 0 input_mux
.include circuits/input_mux.sp
* Estimated load of eight comparator inputs and wiring
cload out 0 0.3p

.control
set num_threads=1
save v(rail) v(div) v(out) i(vrail)
tran 5p 60n 0 20p

* Measure current and ratio before the step
meas tran railamps find i(vrail) at=4.9n
meas tran railpin find v(rail) at=4.9n
meas tran divstart find v(div) at=4.9n
let rail_current = -railamps*1e6
let ratio_error = abs(divstart - railpin*2/3)*1e3
echo "rail_current_ua = $&rail_current"
echo "div_ratio_error_mv = $&ratio_error"

* Measure the time constant at DIV
meas tran divend find v(div) at=59n
let level = divstart + 0.632*(divend - divstart)
meas tran divcross when v(div)=$&level fall=1 from=5n
let div_tau = (divcross - 5.015n)*1e9
echo "div_tau_ns = $&div_tau"

* Measure the lag at the mux output
meas tran outstart find v(out) at=4.9n
meas tran outend find v(out) at=59n
let level = outstart + 0.632*(outend - outstart)
meas tran outcross when v(out)=$&level fall=1 from=5n
let lag = (outcross - 5.015n)*1e9
echo "mux_lag_ns = $&lag"
.endc

.end
