* Droop monitor front end
.subckt droop_monitor rail pad mux_sel reft refb ibias
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 bias_ok vdda vssa

xdiv rail div vssa divider
xmux div pad mux_sel cmp_in vdda vssa input_mux
xladder refb tap1 tap2 tap3 tap4 tap5 tap6 reft vssa ladder
xarray cmp_in refb tap1 tap2 tap3 tap4 tap5 tap6 reft
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 ibias bias_ok vdda vssa comparator_array

* estimated wire loads between blocks
cwdiv div vssa 15f
cwref reft vssa 20f
cwrefb refb vssa 20f
.ends droop_monitor
