Input mux on-resistance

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
.endc

.end
