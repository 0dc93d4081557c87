* Threshold ladder

.subckt ladder tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 vssa

* Pair 500 ohm units per segment
xseg0a tap0 tap1 vssa rppd w=2u l=3.59u
xseg0b tap0 tap1 vssa rppd w=2u l=3.59u
xseg1a tap1 tap2 vssa rppd w=2u l=3.59u
xseg1b tap1 tap2 vssa rppd w=2u l=3.59u
xseg2a tap2 tap3 vssa rppd w=2u l=3.59u
xseg2b tap2 tap3 vssa rppd w=2u l=3.59u
xseg3a tap3 tap4 vssa rppd w=2u l=3.59u
xseg3b tap3 tap4 vssa rppd w=2u l=3.59u
xseg4a tap4 tap5 vssa rppd w=2u l=3.59u
xseg4b tap4 tap5 vssa rppd w=2u l=3.59u
xseg5a tap5 tap6 vssa rppd w=2u l=3.59u
xseg5b tap5 tap6 vssa rppd w=2u l=3.59u
xseg6a tap6 tap7 vssa rppd w=2u l=3.59u
xseg6b tap6 tap7 vssa rppd w=2u l=3.59u

* Decouple inner taps
* A switching comparator kicks about 6 fC into its tap, and 6.7 pF keeps the peak within 1 mV
* at the low capacitance corner. The kick integral is set by the tap resistance, not by this capacitor.
xdec1 tap1 vssa cap_cmim w=67u l=67u
xdec2 tap2 vssa cap_cmim w=67u l=67u
xdec3 tap3 vssa cap_cmim w=67u l=67u
xdec4 tap4 vssa cap_cmim w=67u l=67u
xdec5 tap5 vssa cap_cmim w=67u l=67u
xdec6 tap6 vssa cap_cmim w=67u l=67u

* Estimated wire loads of the routes to the comparators
cwire0 tap0 vssa 10f
cwire1 tap1 vssa 10f
cwire2 tap2 vssa 10f
cwire3 tap3 vssa 10f
cwire4 tap4 vssa 10f
cwire5 tap5 vssa 10f
cwire6 tap6 vssa 10f
cwire7 tap7 vssa 10f

.ends ladder
