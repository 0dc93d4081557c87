* Comparator without the variable driving-current block
.subckt comparator_plain inp inn out nbias vdda vssa

* input pair, 3.2 um2 a side for offset, wide for weak inversion at TAP7 and 1.08 V
xm1 d inp tail vssa sg13_lv_nmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u
xm2 x inn tail vssa sg13_lv_nmos w=16u l=0.2u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* mirror load, 2.56 um2 a side
xm3 d d vdda vdda sg13_lv_pmos w=8u l=0.32u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u
xm4 x d vdda vdda sg13_lv_pmos w=8u l=0.32u ng=4 as=2.12p ad=1.52p ps=14.1u pd=9.52u

* tail, 16 units of the bias diode (80 uA)
xm5 tail nbias vssa vssa sg13_lv_nmos w=64u l=1u ng=16 as=13.4p ad=12.2p ps=78.7u pd=70.1u

* second stage, 0.575 of the mirror's width in fingers of its length
* The 1 um sinks carry 10 to 20 % more current at y = 0.55 V, the inverter's threshold, than the tail
* at its 0.22 to 0.37 V (barrier lowering in weak inversion), so a 0.5 ratio tripped 1.1 to 2.9 mV low.
* At 0.575 a DC sweep puts the trip within 1.3 mV at TAP0, TAP3 and TAP7 at all four corners.
xm6 y x vdda vdda sg13_lv_pmos w=4.6u l=0.32u ng=2 as=1.56p ad=0.874p ps=10.6u pd=5.36u
xm7 y nbias vssa vssa sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* output inverter, sized for the TDC input and 30 fF of line
xm8 out y vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm9 out y vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
cwx x vssa 2f
cwd d vssa 2f
cwy y vssa 1f
cwt tail vssa 2f
.ends comparator_plain
