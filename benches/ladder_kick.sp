ladder kick and static tap error

* Feed references through 5 ohm
vtop topsource 0 {vref_top}
rtop topsource tap7 5
vbottom bottomsource 0 {vref_bottom}
rbottom bottomsource tap0 5

xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* Kick taps 1, 3 and 6
* The 30 fF capacitor and 0.2 V step stand in for the charge a switching input pair
* pushes into its tap. The kicks are 100 ns apart so each one settles alone.
vkick1 kick1 0 pwl(0 0 5n 0 5.03n 0.2 45n 0.2 45.03n 0)
ckick1 kick1 tap1 30f
vkick3 kick3 0 pwl(0 0 105n 0 105.03n 0.2 145n 0.2 145.03n 0)
ckick3 kick3 tap3 30f
vkick6 kick6 0 pwl(0 0 205n 0 205.03n 0.2 245n 0.2 245.03n 0)
ckick6 kick6 tap6 30f

.control
set num_threads=1
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) i(vtop) i(vbottom)
tran 5p 290n 0 20p

* Check current from the references
meas tran topamps find i(vtop) at=4.9n
meas tran bottomamps find i(vbottom) at=4.9n
let ladder_current = -topamps*1e6
let bottom_current = bottomamps*1e6
echo "ladder_current_ua = $&ladder_current"
echo "ladder_return_ua = $&bottom_current"

* Compare every tap with its ideal level
let worst_error = 0
let k = 0
while k < 8
  meas tran tapnow find v(tap$&k) at=4.9n
  let error = (tapnow - 0.64 - 0.18666667*k/7)*1e3
  echo "tap$&k error, mV: $&error"
  if abs(error) > worst_error
    let worst_error = abs(error)
  end
  let k = k + 1
end
echo "tap_error_mv = $&worst_error"

* Integrate each kick over 2 ns
set taps = ( 1 1 3 3 6 6 )
compose edges values 5n 45n 105n 145n 205n 245n
let worst_integral = 0
let worst_peak = 0
let worst_total = 0
let i = 0
while i < 6
  let position = i + 1
  set tap = $taps[$&position]
  let start = edges[i]
  let before = start - 0.1n
  let stop = start + 2n
  let settled = start + 38n
  meas tran rest find v(tap$tap) at=$&before
  let deviation = (v(tap$tap) - rest)*1e3
  let size = abs(deviation)
  meas tran area integ deviation from=$&start to=$&stop
  meas tran peak max size from=$&start to=$&stop
  meas tran full integ deviation from=$&start to=$&settled
  let integral = abs(area)*1e9
  let total = abs(full)*1e9
  echo "tap$tap kick at $&start s: $&integral mV ns in 2 ns, $&total mV ns in all, peak $&peak mV"
  if integral > worst_integral
    let worst_integral = integral
  end
  if total > worst_total
    let worst_total = total
  end
  if peak > worst_peak
    let worst_peak = peak
  end
  let i = i + 1
end
echo "tap_kick_mvns = $&worst_integral"
echo "tap_kick_peak_mv = $&worst_peak"
echo "tap_kick_total_mvns = $&worst_total"
.endc

.end
