.subckt comp inp inn ibias out vdd vss

* bias from refgen, 20 uA for rise, fall and amp, 10 uA for the window pair
* 40u/0.3u at 0.5 uA/um: every tail copies this density, so the first tail keeps a low vdss
xmb ibias ibias vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u

* first stage, pair with its wells on tail1, resistor loads
* 3x ibias; 120u keeps vdss near 0.1 V at slow_cold
xmt1 tail1 ibias vdd vdd sg13_lv_pmos w=120u l=0.3u ng=60 ad=22.8p as=23.4p pd=142.8u ps=147.4u
* 40u/0.2u at 0.75 uA/um: vsg 0.50 V at slow_cold, so tail1 keeps over 60 mV above its knee with
* both inputs at vref_amp; narrower is faster but loses that margin
xm1 da inp tail1 tail1 sg13_lv_pmos w=40u l=0.2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xm2 db inn tail1 tail1 sg13_lv_pmos w=40u l=0.2u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
* 5.3 kohm: drains at 0.16 V, gain about 3, and the second pair stays in saturation at fast
xr1a da vss vss rppd w=1u l=20u
xr1b db vss vss rppd w=1u l=20u

* second stage, resistor loads
* 5x ibias
xmt2 tail2 ibias vdd vdd sg13_lv_pmos w=200u l=0.3u ng=100 ad=38p as=38.6p pd=238u ps=242.6u
* 3u/0.13u: small gates on da and db, the slowest nodes
xm3 ea da tail2 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
xm4 eb db tail2 vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
* 7.9 kohm: outputs at 0.39 V, gain about 2.5
xr2a ea vss vss rppd w=1u l=30u
xr2b eb vss vss rppd w=1u l=30u

* third stage, mirror load, stage3 rises when inp > inn
* 4.5x ibias
xmt3 tail3 ibias vdd vdd sg13_lv_pmos w=180u l=0.3u ng=90 ad=34.2p as=34.8p pd=214.2u ps=218.8u
* 2u and 1u at 0.13u: small drains on stage3
xm5 mirror ea tail3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm6 stage3 eb tail3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xn5 mirror mirror vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xn6 stage3 mirror vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output
* 1.5u against 0.3u trips below the mirror's balance level, near 0.4 V
xn8 stage3b stage3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp8 stage3b stage3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* inv_2 sizes for og, the fall saw trigger and wire, about 20 fF
xn9 out stage3b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1 ad=0.5032p as=0.5032p pd=3.64u ps=3.64u
xp9 out stage3b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1 ad=0.7616p as=0.7616p pd=5.16u ps=5.16u

* wire loads, estimated for the drawn pair and stages
xwibias ibias vss cparasitic c=2f
xwtail1 tail1 vss cparasitic c=3f
xwda da vss cparasitic c=2f
xwdb db vss cparasitic c=2f
xwtail2 tail2 vss cparasitic c=2f
xwea ea vss cparasitic c=2f
xweb eb vss cparasitic c=2f
xwtail3 tail3 vss cparasitic c=2f
xwmirror mirror vss cparasitic c=1f
xwstage3 stage3 vss cparasitic c=2f
xwstage3b stage3b vss cparasitic c=1f

.ends
