Headroom of every comparator at its own tap, rest of x, and the driving-current block at the trip

* supplies and bias
vdd vdda 0 {vdd}
ibias vdda nbias {ibias}
xbias nbias bias_ok vdda 0 bias_mirror

* taps, each comparator's INP set against its own INN
.param step={(vref_top - vref_bottom) / 7}
vinn0 inn0 0 {vref_bottom}
vinn1 inn1 0 {vref_bottom + 1 * step}
vinn2 inn2 0 {vref_bottom + 2 * step}
vinn3 inn3 0 {vref_bottom + 3 * step}
vinn4 inn4 0 {vref_bottom + 4 * step}
vinn5 inn5 0 {vref_bottom + 5 * step}
vinn6 inn6 0 {vref_bottom + 6 * step}
vinn7 inn7 0 {vref_bottom + 7 * step}
vinp0 inp0 inn0 -0.1
vinp1 inp1 inn1 -0.1
vinp2 inp2 inn2 -0.1
vinp3 inp3 inn3 -0.1
vinp4 inp4 inn4 -0.1
vinp5 inp5 inn5 -0.1
vinp6 inp6 inn6 -0.1
vinp7 inp7 inn7 -0.1

* comparators, each loaded by a TDC input and 30 fF
.include circuits/comparator.sp
xc0 inp0 inn0 out0 nbias vdda 0 comparator
xc1 inp1 inn1 out1 nbias vdda 0 comparator
xc2 inp2 inn2 out2 nbias vdda 0 comparator
xc3 inp3 inn3 out3 nbias vdda 0 comparator
xc4 inp4 inn4 out4 nbias vdda 0 comparator
xc5 inp5 inn5 out5 nbias vdda 0 comparator
xc6 inp6 inn6 out6 nbias vdda 0 comparator
xc7 inp7 inn7 out7 nbias vdda 0 comparator
xtdc0 tdc0 out0 vdda 0 sg13g2_inv_1
xtdc1 tdc1 out1 vdda 0 sg13g2_inv_1
xtdc2 tdc2 out2 vdda 0 sg13g2_inv_1
xtdc3 tdc3 out3 vdda 0 sg13g2_inv_1
xtdc4 tdc4 out4 vdda 0 sg13g2_inv_1
xtdc5 tdc5 out5 vdda 0 sg13g2_inv_1
xtdc6 tdc6 out6 vdda 0 sg13g2_inv_1
xtdc7 tdc7 out7 vdda 0 sg13g2_inv_1
cline0 out0 0 30f
cline1 out1 0 30f
cline2 out2 0 30f
cline3 out3 0 30f
cline4 out4 0 30f
cline5 out5 0 30f
cline6 out6 0 30f
cline7 out7 0 30f

* tail sink replica held at 0.3 V
* Copy xm5 of comparator_core here whenever it changes. The control section compares the two
* devices' geometry and prints no tail figure while they differ.
xsaturated nsaturated nbias 0 0 sg13_lv_nmos w=120u l=1.5u ng=30 as=21.8p ad=20.4p ps=139u pd=130u
vsaturated nsaturated 0 0.3

.control
* A failed operating point would leave the device probes at their last iteration, so stop instead.
set strict_errorhandling

* Check the replica against the tail sink
op
set replica_differs = 0
foreach parameter w l nf as ad ps pd
  let tail_value = @n.xc0.xcore.xm5.nsg13_lv_nmos[$parameter]
  let replica_value = @n.xsaturated.nsg13_lv_nmos[$parameter]
  if abs(tail_value - replica_value) > 1e-3 * abs(tail_value)
    echo "error: tail replica $parameter differs from xm5 of comparator_core"
    set replica_differs = 1
  end
end

* Start the worst cases and counts
* Every op makes a new plot, so the running results are kept in variables. A probe that fails
* leaves its vector at the old value, so each count is taken from the probes themselves.
set pair_margin_mv = 1e3
set mirror_margin_mv = 1e3
set tail_margin_mv = 1e3
set x_low_rest_mv = -1e3
set x_high_rest_mv = -1e3
set devices_read = 0
set rests_read = 0

* Step INP through 100 mV below, 200 mV below and 200 mV above INN
foreach drive -0.1 -0.2 0.2
  foreach k 0 1 2 3 4 5 6 7
    alter vinp$k dc=$drive
  end
  op
  echo "headroom: INP $drive V from INN at every comparator"

  * Tail current of comparator 0 with INP 100 mV below TAP0
  if $drive = -0.1
    let tail_current_pct = 100 * @n.xc0.xcore.xm5.nsg13_lv_nmos[ids] / @n.xsaturated.nsg13_lv_nmos[ids]
    let tail_vds_mv = 1e3 * @n.xc0.xcore.xm5.nsg13_lv_nmos[vds]
    echo "  comparator 0 tail at $&tail_vds_mv mV carries $&tail_current_pct % of the replica at 0.3 V"
    if $replica_differs = 0
      print tail_current_pct tail_vds_mv
    end
  end

  * Take saturation margins at 100 mV below and 200 mV above
  if $drive <> -0.2
    let read = $devices_read
    foreach k 0 1 2 3 4 5 6 7
      let pair = 1e3
      foreach device xm1a xm1b xm2a xm2b
        set probe = @n.xc{$k}.xcore.{$device}.nsg13_lv_nmos
        let margin = 1e3 * ({$probe}[vds] - {$probe}[vdss])
        let read = read + 1 + 0 * ({$probe}[vds] - {$probe}[vdss])
        if margin < pair
          let pair = margin
          set pair_device = $device
        end
      end
      let mirror = 1e3
      foreach device xm3 xm4
        set probe = @n.xc{$k}.xcore.{$device}.nsg13_lv_pmos
        let margin = 1e3 * ({$probe}[vds] - {$probe}[vdss])
        let read = read + 1 + 0 * ({$probe}[vds] - {$probe}[vdss])
        if margin < mirror
          let mirror = margin
          set mirror_device = $device
        end
      end
      set probe = @n.xc{$k}.xcore.xm5.nsg13_lv_nmos
      let tail = 1e3 * ({$probe}[vds] - {$probe}[vdss])
      let read = read + 1 + 0 * ({$probe}[vds] - {$probe}[vdss])
      echo "  comparator $k margins, mV: pair $&pair ($pair_device), mirror $&mirror ($mirror_device), tail $&tail"
      let worst = min($pair_margin_mv, pair)
      set pair_margin_mv = $&worst
      let worst = min($mirror_margin_mv, mirror)
      set mirror_margin_mv = $&worst
      let worst = min($tail_margin_mv, tail)
      set tail_margin_mv = $&worst
    end
    set devices_read = $&read
  end

  * Take the rest of x against d at TAP0, TAP3 and TAP7
  if $drive <> -0.1
    let read = $rests_read
    foreach k 0 3 7
      let rest = 1e3 * (v(xc{$k}.d) - v(xc{$k}.x))
      let read = read + 1 + 0 * (v(xc{$k}.d) - v(xc{$k}.x))
      let d_level = v(xc{$k}.d)
      if $drive > 0
        let rest = -rest
        let worst = max($x_high_rest_mv, rest)
        set x_high_rest_mv = $&worst
        echo "  comparator $k x above d by $&rest mV, d at $&d_level V"
      else
        let worst = max($x_low_rest_mv, rest)
        set x_low_rest_mv = $&worst
        echo "  comparator $k x below d by $&rest mV, d at $&d_level V"
      end
    end
    set rests_read = $&read
  end
end

* Sweep comparator 0 through TAP0 for the block current at the trip
echo "headroom: sweeping comparator 0 through TAP0"
foreach k 1 2 3 4 5 6 7
  alter vinp$k dc=-0.1
end
save v(out0) v(vdda) @n.xc0.xblock.xm12.nsg13_lv_nmos[ids] @n.xc0.xcore.xm5.nsg13_lv_nmos[ids]
dc vinp0 -20m 20m 0.05m
let half = v(vdda)[0] / 2
let block_abs = abs(@n.xc0.xblock.xm12.nsg13_lv_nmos[ids])
let tail_abs = abs(@n.xc0.xcore.xm5.nsg13_lv_nmos[ids])
meas dc trip_v when v(out0)=$&half cross=1
meas dc block_trip find block_abs when v(out0)=$&half cross=1
meas dc tail_trip find tail_abs when v(out0)=$&half cross=1
let block_current_pct = 100 * block_trip / tail_trip
let trip_mv = 1e3 * trip_v
print trip_mv block_current_pct

* Print the worst cases once every probe has been read
if $devices_read = 112
  echo "pair_margin_mv = $pair_margin_mv"
  echo "mirror_margin_mv = $mirror_margin_mv"
  echo "tail_margin_mv = $tail_margin_mv"
else
  echo "error: $devices_read of 112 device probes read"
end
if $rests_read = 6
  echo "x_low_rest_mv = $x_low_rest_mv"
  echo "x_high_rest_mv = $x_high_rest_mv"
else
  echo "error: $rests_read of 6 rests of x read"
end
quit
.endc
.end
