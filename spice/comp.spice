.subckt comp inp inn ibias out vdd vss

* bias from refgen sink
* 12u/0.5u: every mirror runs at low density, so the 96u first tail keeps a small vdss at 0.44 vdd
xmb ibias ibias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6 ad=1.74p as=2.52p pd=13.74u ps=18.52u

* first stage, resistor loads
* 8x ibias
xmt1 tail1 ibias vdd vdd sg13_lv_pmos w=96u l=0.5u ng=48 ad=13.92p as=14.7p pd=109.9u ps=114.7u
* 8u/0.5u: kickback and input capacitance set the width; wells on vdd, so the gate-to-well
* capacitance of xm2 does not couple the moving tail into inn
xm1 da inp tail1 vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
xm2 db inn tail1 vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
* 9 kohm: drains at 0.34 V and a gain of 2.5, with no nmos mismatch in the first stage
xr1a da vss vss rppd w=0.5u l=17.3u
xr1b db vss vss rppd w=0.5u l=17.3u

* second stage, resistor loads
* 4x ibias
xmt2 tail2 ibias vdd vdd sg13_lv_pmos w=48u l=0.5u ng=24 ad=6.96p as=7.74p pd=54.96u ps=59.74u
* 2u/0.13u: small gates keep the first stage fast
xm3 ea da tail2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm4 eb db tail2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 12 kohm: outputs at 0.23 V and a gain of 2.1
xr2a ea vss vss rppd w=0.5u l=23.1u
xr2b eb vss vss rppd w=0.5u l=23.1u

* third stage, mirror load, stage3 rises when inp > inn
* 5x ibias
xmt3 tail3 ibias vdd vdd sg13_lv_pmos w=60u l=0.5u ng=30 ad=8.7p as=9.48p pd=68.7u ps=73.48u
* 1.5u/0.13u: small drains on stage3, the slowest node
xm5 mirror ea tail3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xm6 stage3 eb tail3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn5 mirror mirror vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xn6 stage3 mirror vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* The follower holds stage3 near 0.2 V before a crossing instead of ground, so the node has
* less to climb. 0.5u/0.5u keeps it nearly off at the balance point (0.59 V).
xn7 vdd tail3 stage3 vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* output
* Trip near 0.4 V. At 2 uA stage3 swings only between 0.3 and 0.58 V, and a plain inverter
* would sit half on there; 1u/0.3u against 0.4u/0.13u puts the trip inside that range.
xn8 stage3b stage3 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xp8 stage3b stage3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* inv_2 sizes for og, the fall saw trigger and wire, about 20 fF
xn9 out stage3b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.5032p as=0.5032p pd=3.64u ps=3.64u
xp9 out stage3b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u

.ends
