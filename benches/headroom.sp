Tail sink headroom of comparator 0 at the bottom of the input range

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

.control
op
let tail_vds_mv = v(xc0.tail) * 1e3
let tail_current_pct = 100 * i(ereplica) / i(vsaturated)
print tail_vds_mv tail_current_pct
quit
.endc
.end
