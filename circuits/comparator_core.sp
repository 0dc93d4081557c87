* Comparator core
.subckt comparator_core inp inn out x d nbias vdda vssa

* input pair, two fingers a side for the common-centroid layout, 3.2 um2 a side
xm1a d inp tail vssa sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.36p ps=10.7u pd=5.36u
xm1b d inp tail vssa sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.36p ps=10.7u pd=5.36u
xm2a x inn tail vssa sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.36p ps=10.7u pd=5.36u
xm2b x inn tail vssa sg13_lv_nmos w=8u l=0.2u ng=2 as=2.72p ad=1.36p ps=10.7u pd=5.36u

* mirror load, 3.84 um2 a side
* Wide enough to keep d about 40 mV higher at ss_hot, where TAP7's tail otherwise
* rises to d and leaves the pair no drain-source voltage. xm4 is wider by the
* block's trickle, which also draws on d.
xm3 d d vdda vdda sg13_lv_pmos w=12u l=0.32u ng=6 as=2.72p ad=2.04p ps=18.7u pd=14u
xm4 x d vdda vdda sg13_lv_pmos w=12.12u l=0.32u ng=6 as=2.75p ad=2.06p ps=18.9u pd=14.1u

* tail, 30 units of the bias diode (150 uA)
* The 110 kohm filter keeps the tail's gate-drain kick off the shared NBIAS. The 1.5 um
* length flattens the sink against its drain, which moves with the tap and each step.
xrnb nbias nbl vssa rppd w=0.5u l=360u
xm5 tail nbl vssa vssa sg13_lv_nmos w=120u l=1.5u ng=30 as=21.8p ad=20.4p ps=139u pd=130u

* second stage, balanced at x = d by its replica
* Small devices keep x and y light. The 14 fF from x to the sink's gate pushes the
* sink the other way on each edge and carries no DC, which rescues y's rise when
* the block holds x just below d on a 20 mV falling step.
xm6 y x vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6r g7 d vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7r g7 g7 vssa vssa sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm7 y g7 vssa vssa sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcc x g7 cap_cmim w=3u l=3u

* high-side limit on x, in its own well tied to x
* At 1.75 um it holds x low enough for xm4 to stay saturated at ss_hot. Wider loads y.
xm13 x y tail x sg13_lv_pmos w=1.75u l=0.13u as=0.595p ad=0.595p ps=4.18u pd=4.18u

* output buffer, tapered, first stage small to keep y light
* The first stage's NMOS is the wider one: its low threshold brings the falling
* edge's floor level with the rising one's at the slow corners.
xi1p b1 y vdda vdda sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xi1n b1 y vssa vssa sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
xi2p b2 b1 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xi2n b2 b1 vssa vssa sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3p out b2 vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xi3n out b2 vssa vssa sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends comparator_core
