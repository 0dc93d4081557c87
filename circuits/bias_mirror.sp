* Bias mirror with bias-present flag
.subckt bias_mirror nbias bias_ok vdda vssa

* diode, four units of 4u/1.5u at 5 uA each
* IBIAS enters the diode directly, and every sink in the comparators is a whole number of these units
xm1 nbias nbias vssa vssa sg13_lv_nmos w=16u l=1.5u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u

* decoupling
* about 1 pF on top of some 6.7 pF of sink gates holds NBIAS within 1 mV when all comparators switch
xc1 nbias vssa cap_cmim w=26u l=26u

* replica sink against a weak pull-up
* the pull-up gives 0.4 to 1.2 uA over corners, so the flag rises once IBIAS passes about a quarter of its value
xm2 okb nbias vssa vssa sg13_lv_nmos w=4u l=1.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3 okb vssa vdda vdda sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* flag buffer
xm4 bias_ok okb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm5 bias_ok okb vssa vssa sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_mirror
