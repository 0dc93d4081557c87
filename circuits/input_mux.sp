* Input mux

.subckt input_mux div pad sel out vdda vssa

* Invert select
xinvn selb sel vssa vssa sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
xinvp selb sel vdda vdda sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u

* Pass DIV while sel is low
* The PMOS carries nearly all the current because the NMOS is below threshold over the
* whole input range at 1.08 V, so it is sized for 3 kohm at 0.60 V and the NMOS is kept small.
xdivn out selb div vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdivp out sel div vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* Pass PAD while sel is high
xpadn out sel pad vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpadp out selb pad vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

.ends input_mux
