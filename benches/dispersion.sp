Dispersion of the comparator array over overdrive, edge and threshold

* references through 5 ohm, bias from VDDA
vdd vdda 0 {vdd}
vreft reft_src 0 {vref_top}
rreft reft_src tap7 5
vrefb refb_src 0 {vref_bottom}
rrefb refb_src tap0 5
ibias vdda nbias {ibias}

* step source through 50 ohm
.include benches/dispersion_stimulus.inc
rstim stim cmp_in 50

xladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xarray cmp_in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 nbias bias_ok vdda 0 comparator_array
.include circuits/comparator.sp
.include circuits/comparator_array.sp

* TDC inputs on every line
xtdc0 tdc0 therm0 vdda 0 sg13g2_inv_1
xtdc1 tdc1 therm1 vdda 0 sg13g2_inv_1
xtdc2 tdc2 therm2 vdda 0 sg13g2_inv_1
xtdc3 tdc3 therm3 vdda 0 sg13g2_inv_1
xtdc4 tdc4 therm4 vdda 0 sg13g2_inv_1
xtdc5 tdc5 therm5 vdda 0 sg13g2_inv_1
xtdc6 tdc6 therm6 vdda 0 sg13g2_inv_1
xtdc7 tdc7 therm7 vdda 0 sg13g2_inv_1
cline0 therm0 0 30f
cline1 therm1 0 30f
cline2 therm2 0 30f
cline3 therm3 0 30f
cline4 therm4 0 30f
cline5 therm5 0 30f
cline6 therm6 0 30f
cline7 therm7 0 30f

.save v(cmp_in) v(tap0) v(tap3) v(tap7) v(therm0) v(therm3) v(therm7) v(nbias)
.options klu
.tran 10p {dispersion_stop} 0 50p

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(cmp_in) v(tap0) v(tap3) v(tap7) v(therm0) v(therm3) v(therm7) v(nbias)
quit
.endc
.end
