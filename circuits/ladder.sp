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
* About 1.5 pF a tap keeps the six within the 10 pF budget. The kick integral is set by the
* charge and the tap resistance, not by this capacitor, which only spreads it.
xdec1 tap1 vssa cap_cmim w=32u l=32u
xdec2 tap2 vssa cap_cmim w=32u l=32u
xdec3 tap3 vssa cap_cmim w=32u l=32u
xdec4 tap4 vssa cap_cmim w=32u l=32u
xdec5 tap5 vssa cap_cmim w=32u l=32u
xdec6 tap6 vssa cap_cmim w=32u l=32u

.ends ladder
