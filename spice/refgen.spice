.subckt refgen vl vinit vh vref_amp ib_saw1 ib_saw2 ib_cp ib_rise ib_fall ib_amp ib_hi ib_lo vdd vss

* tap ladder
* 50 equal units of 0.02 vdd, 2.4 kohm each, 10 uA; equal units keep the contact resistance out of the ratios
xrl1 lad1 vss vss rppd w=1u l=9.25u
xrl2 lad2 lad1 vss rppd w=1u l=9.25u
xrl3 lad3 lad2 vss rppd w=1u l=9.25u
xrl4 vl lad3 vss rppd w=1u l=9.25u
xrl5 lad5 vl vss rppd w=1u l=9.25u
xrl6 lad6 lad5 vss rppd w=1u l=9.25u
xrl7 lad7 lad6 vss rppd w=1u l=9.25u
xrl8 lad8 lad7 vss rppd w=1u l=9.25u
xrl9 lad9 lad8 vss rppd w=1u l=9.25u
xrl10 lad10 lad9 vss rppd w=1u l=9.25u
xrl11 lad11 lad10 vss rppd w=1u l=9.25u
xrl12 vinit_tap lad11 vss rppd w=1u l=9.25u
xrl13 lad13 vinit_tap vss rppd w=1u l=9.25u
xrl14 lad14 lad13 vss rppd w=1u l=9.25u
xrl15 lad15 lad14 vss rppd w=1u l=9.25u
xrl16 lad16 lad15 vss rppd w=1u l=9.25u
xrl17 lad17 lad16 vss rppd w=1u l=9.25u
xrl18 lad18 lad17 vss rppd w=1u l=9.25u
xrl19 lad19 lad18 vss rppd w=1u l=9.25u
xrl20 vh lad19 vss rppd w=1u l=9.25u
xrl21 vref_amp vh vss rppd w=1u l=9.25u
xrl22 lad22 vref_amp vss rppd w=1u l=9.25u
xrl23 lad23 lad22 vss rppd w=1u l=9.25u
xrl24 lad24 lad23 vss rppd w=1u l=9.25u
xrl25 lad25 lad24 vss rppd w=1u l=9.25u
xrl26 lad26 lad25 vss rppd w=1u l=9.25u
xrl27 lad27 lad26 vss rppd w=1u l=9.25u
xrl28 lad28 lad27 vss rppd w=1u l=9.25u
xrl29 lad29 lad28 vss rppd w=1u l=9.25u
xrl30 lad30 lad29 vss rppd w=1u l=9.25u
xrl31 lad31 lad30 vss rppd w=1u l=9.25u
xrl32 lad32 lad31 vss rppd w=1u l=9.25u
xrl33 lad33 lad32 vss rppd w=1u l=9.25u
xrl34 lad34 lad33 vss rppd w=1u l=9.25u
xrl35 lad35 lad34 vss rppd w=1u l=9.25u
xrl36 lad36 lad35 vss rppd w=1u l=9.25u
xrl37 lad37 lad36 vss rppd w=1u l=9.25u
xrl38 lad38 lad37 vss rppd w=1u l=9.25u
xrl39 lad39 lad38 vss rppd w=1u l=9.25u
xrl40 lad40 lad39 vss rppd w=1u l=9.25u
xrl41 lad41 lad40 vss rppd w=1u l=9.25u
xrl42 lad42 lad41 vss rppd w=1u l=9.25u
xrl43 lad43 lad42 vss rppd w=1u l=9.25u
xrl44 lad44 lad43 vss rppd w=1u l=9.25u
xrl45 lad45 lad44 vss rppd w=1u l=9.25u
xrl46 lad46 lad45 vss rppd w=1u l=9.25u
xrl47 lad47 lad46 vss rppd w=1u l=9.25u
xrl48 lad48 lad47 vss rppd w=1u l=9.25u
xrl49 lad49 lad48 vss rppd w=1u l=9.25u
xrl50 vdd lad49 vss rppd w=1u l=9.25u

* tap decoupling
* 2 pF on vref_amp against the amp comparator kick, 0.5 pF elsewhere;
* more would slow the ladder's settling, now about 0.5 us from power-up
xcvl vl vss cap_cmim w=18u l=18u
xcvh vh vss cap_cmim w=18u l=18u
xcva vref_amp vss cap_cmim w=37u l=37u
xcvt vinit_tap vss cap_cmim w=18u l=18u

* reference resistor
* 12 ladder units under vinit_tap, so the reference current equals the ladder current, vdd/(50 units)
xrr1 ref1 vss vss rppd w=1u l=9.25u
xrr2 ref2 ref1 vss rppd w=1u l=9.25u
xrr3 ref3 ref2 vss rppd w=1u l=9.25u
xrr4 ref4 ref3 vss rppd w=1u l=9.25u
xrr5 ref5 ref4 vss rppd w=1u l=9.25u
xrr6 ref6 ref5 vss rppd w=1u l=9.25u
xrr7 ref7 ref6 vss rppd w=1u l=9.25u
xrr8 ref8 ref7 vss rppd w=1u l=9.25u
xrr9 ref9 ref8 vss rppd w=1u l=9.25u
xrr10 ref10 ref9 vss rppd w=1u l=9.25u
xrr11 ref11 ref10 vss rppd w=1u l=9.25u
xrr12 na ref11 vss rppd w=1u l=9.25u

* error amplifier
* 4u/2u pair and 0.5u/4u loads: output rests near vg, 1.8 mV of systematic offset at typical
xmp2 tail1 vg vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xmp3 x0 na tail1 vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xmp4 vg vinit_tap tail1 vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xmn3 x0 x0 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn4 vg x0 vss vss sg13_lv_nmos w=0.5u l=4u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* dominant pole; tied to vdd so vg follows a supply step
xcvg vg vdd cap_cmim w=37u l=37u

* pass device and level shift for the vinit follower
* 8u/2u at 10 uA: vg near 0.6 V, inside the amplifier's output range at 1.14 V
xmp0 vgn vg vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
xmn21 vgn vgn na vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* holds the follower gate against the preset kick, which would otherwise reach na and the bias
xcgn vgn vss cap_cmim w=18u l=18u

* nmos master, 10 uA
xmp1 nb vg vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
* 4u/4u in five fingers, the unit of every output sink
xmn0 nb nb vss vss sg13_lv_nmos w=4u l=4u ng=5 ad=0.736p as=0.736p pd=6.64u ps=6.64u

* start-up
* the loop also rests with no current; su pulls vg low until the master conducts
xmp9 su vss vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmn9 su nb vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn8 vg su vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* vinit buffer
* follower at 6x the level-shift density, 60 uA; its source sits at na
xmn22 fd vgn vinit vss sg13_lv_nmos w=12u l=0.5u ng=6 ad=1.74p as=2.52p pd=13.74u ps=18.52u
* cascode from vdd keeps the follower drain one vgs below vdd, near the level shift's vds,
* because at full vdd the drain-induced shift put vinit 12 mV high
xmn26 vdd vdd fd vss sg13_lv_nmos w=12u l=0.5u ng=6 ad=1.74p as=2.52p pd=13.74u ps=18.52u
* sink, 6x nk at dc; 2 pF couples vinit onto its gate so it sinks hard when a preset pushes vinit up
xmn23 vinit ksnk vss vss sg13_lv_nmos w=24u l=1u ng=12 ad=3.48p as=4.26p pd=27.48u ps=32.26u
xck vinit ksnk cap_cmim w=37u l=37u
* about 70 kohm: ksnk returns to nk in 150 ns, long against the 15 ns of a preset
xmn24 ksnk vdd nk vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmp10 nk vg vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
xmn25 nk nk vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
* small on purpose: a larger cap only slows the return after the 2.1 pF filter is switched on
xcvi vinit vss cap_cmim w=18u l=18u

* output sinks
* 4u/4u units, 1% sigma per pair
xmn10 ib_saw1 nb vss vss sg13_lv_nmos w=4u l=4u ng=5 ad=0.736p as=0.736p pd=6.64u ps=6.64u
xmn11 ib_saw2 nb vss vss sg13_lv_nmos w=4u l=4u ng=5 ad=0.736p as=0.736p pd=6.64u ps=6.64u
xmn12 ib_cp nb vss vss sg13_lv_nmos w=4u l=4u ng=5 ad=0.736p as=0.736p pd=6.64u ps=6.64u
* comparators: two units (20 uA) for rise, fall and amp, one unit (10 uA) for the window pair
xmn13 ib_rise nb vss vss sg13_lv_nmos w=8u l=4u ng=10 ad=1.16p as=1.472p pd=10.9u ps=13.28u
xmn14 ib_fall nb vss vss sg13_lv_nmos w=8u l=4u ng=10 ad=1.16p as=1.472p pd=10.9u ps=13.28u
xmn15 ib_amp nb vss vss sg13_lv_nmos w=8u l=4u ng=10 ad=1.16p as=1.472p pd=10.9u ps=13.28u
xmn16 ib_hi nb vss vss sg13_lv_nmos w=4u l=4u ng=5 ad=0.736p as=0.736p pd=6.64u ps=6.64u
xmn17 ib_lo nb vss vss sg13_lv_nmos w=4u l=4u ng=5 ad=0.736p as=0.736p pd=6.64u ps=6.64u

.ends refgen
