Tail sink headroom of comparator 0 at the bottom of the input range, and the driving-current block at the trip

* INN at TAP0 and INP 100 mV below it, so the whole tail flows in the INN device
vdd vdda 0 {vdd}
ibias vdda nbias {ibias}
xbias nbias bias_ok vdda 0 bias_mirror
vinn inn 0 {vref_bottom}
vinp inp 0 {vref_bottom - 0.1}
xc0 inp inn out nbias vdda 0 comparator
xtdc tdc out vdda 0 sg13g2_inv_1
cline out 0 30f

* replica of the tail sink at the tail voltage found, and one at 0.3 V for reference
xreplica nreplica nbias 0 0 sg13_lv_nmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u
ereplica nreplica 0 xc0.tail 0 1
xsaturated nsaturated nbias 0 0 sg13_lv_nmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u
vsaturated nsaturated 0 0.3

* a second comparator at TAP0 with INP swept 5 mV either side of INN, to find its trip
vinn1 inn1 0 {vref_bottom}
vinp1 inp1 inn1 0
xc1 inp1 inn1 out1 nbias vdda 0 comparator
xtdc1 tdc1 out1 vdda 0 sg13g2_inv_1
cline1 out1 0 30f

.control
op
let tail_vds_mv = v(xc0.tail) * 1e3
let tail_current_pct = 100 * i(ereplica) / i(vsaturated)
print tail_vds_mv tail_current_pct

* block current where the output crosses half the supply, against the tail current there
save v(out1) v(vdda) @n.xc1.xm12.nsg13_lv_pmos[ids] @n.xc1.xm5.nsg13_lv_nmos[ids]
dc vinp1 -5m 5m 0.01m
let half = v(vdda)[0] / 2
let block_abs = abs(@n.xc1.xm12.nsg13_lv_pmos[ids])
let tail_abs = abs(@n.xc1.xm5.nsg13_lv_nmos[ids])
meas dc trip_v when v(out1)=$&half cross=1
meas dc block_trip find block_abs when v(out1)=$&half cross=1
meas dc tail_trip find tail_abs when v(out1)=$&half cross=1
let block_current_pct = 100 * block_trip / tail_trip
let trip_mv = trip_v * 1e3
print trip_mv block_current_pct
quit
.endc
.end
