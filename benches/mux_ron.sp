mux on-resistance and lag

* Drive supplies and selects
vdd vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vidle idle 0 0.735

* Hold selected gates 1 mV across
* The current is read on the input side, so leakage of the idle gate into OUT does not count.
vsweep sweep 0 0.6
vmeter0 sweep in0 0
vdrop0 sweep out0 1m
xmux0 in0 idle low out0 vdd 0 input_mux
vmeter1 sweep in1 0
vdrop1 sweep out1 1m
xmux1 idle in1 high out1 vdd 0 input_mux

* Step rail by 20 mV at 5 ns
vrail railsource 0 pwl(0 1.26 5n 1.26 5.03n 1.24)
rrail railsource rail 10

* Load divider with mux and comparators
xdiv rail div 0 divider
rpad idle padlag 50
xmuxlag div padlag low out vdd 0 input_mux
* Estimated load of eight comparator inputs and wiring
cload out 0 0.3p

.control
set num_threads=1

* Sweep both selections
dc vsweep 0.6 0.87 5m
let ron_div = 1m/abs(i(vmeter0))/1k
let ron_pad = 1m/abs(i(vmeter1))/1k
meas dc ron_div_kohm max ron_div
meas dc ron_pad_kohm max ron_pad
let worst = max(ron_div_kohm, ron_pad_kohm)
echo "mux_ron_kohm = $&worst"

* Time the step at OUT
save v(out)
tran 5p 60n 0 20p
meas tran outstart find v(out) at=4.9n
meas tran outend find v(out) at=59n
let level = outstart + 0.632*(outend - outstart)
meas tran outcross when v(out)=$&level fall=1 from=5n
let lag = (outcross - 5.015n)*1e9
echo "mux_lag_ns = $&lag"
.endc

.end
