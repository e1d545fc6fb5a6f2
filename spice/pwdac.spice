.subckt pwdac duty0 duty1 duty2 vpw vdd vss

* tap ladder, 10 uA
* taps from 0.06 to 0.28 vdd in seven steps of 0.0314 vdd; lengths include the 70 ohm of contacts
xrb tap0 vss vss rppd w=1u l=27.76u
xrs1 tap1 tap0 vss rppd w=1u l=14.41u
xrs2 tap2 tap1 vss rppd w=1u l=14.41u
xrs3 tap3 tap2 vss rppd w=1u l=14.41u
xrs4 tap4 tap3 vss rppd w=1u l=14.41u
xrs5 tap5 tap4 vss rppd w=1u l=14.41u
xrs6 tap6 tap5 vss rppd w=1u l=14.41u
xrs7 tap7 tap6 vss rppd w=1u l=14.41u
xrt1 top1 tap7 vss rppd w=1u l=55.8u
xrt2 top2 top1 vss rppd w=1u l=55.8u
xrt3 top3 top2 vss rppd w=1u l=55.8u
xrt4 top4 top3 vss rppd w=1u l=55.8u
xrt5 top5 top4 vss rppd w=1u l=55.8u
xrt6 vdd top5 vss rppd w=1u l=55.8u

* one-hot decoder
xinv0 d0b duty0 vdd vss sg13g2_inv_1
xinv1 d1b duty1 vdd vss sg13g2_inv_1
xinv2 d2b duty2 vdd vss sg13g2_inv_1
xnand0 selb0 d0b d1b d2b vdd vss sg13g2_nand3_1
xnand1 selb1 duty0 d1b d2b vdd vss sg13g2_nand3_1
xnand2 selb2 d0b duty1 d2b vdd vss sg13g2_nand3_1
xnand3 selb3 duty0 duty1 d2b vdd vss sg13g2_nand3_1
xnand4 selb4 d0b d1b duty2 vdd vss sg13g2_nand3_1
xnand5 selb5 duty0 d1b duty2 vdd vss sg13g2_nand3_1
xnand6 selb6 d0b duty1 duty2 vdd vss sg13g2_nand3_1
xnand7 selb7 duty0 duty1 duty2 vdd vss sg13g2_nand3_1
xsel0 sel0 selb0 vdd vss sg13g2_inv_1
xsel1 sel1 selb1 vdd vss sg13g2_inv_1
xsel2 sel2 selb2 vdd vss sg13g2_inv_1
xsel3 sel3 selb3 vdd vss sg13g2_inv_1
xsel4 sel4 selb4 vdd vss sg13g2_inv_1
xsel5 sel5 selb5 vdd vss sg13g2_inv_1
xsel6 sel6 selb6 vdd vss sg13g2_inv_1
xsel7 sel7 selb7 vdd vss sg13g2_inv_1

* 8:1 transmission-gate mux
* taps lie below 0.35 V, so the nmos carries the signal; the pmos only halves the gate's injection
xtn0 tap0 sel0 vpw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp0 tap0 selb0 vpw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn1 tap1 sel1 vpw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp1 tap1 selb1 vpw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn2 tap2 sel2 vpw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp2 tap2 selb2 vpw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn3 tap3 sel3 vpw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp3 tap3 selb3 vpw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn4 tap4 sel4 vpw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp4 tap4 selb4 vpw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn5 tap5 sel5 vpw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp5 tap5 selb5 vpw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn6 tap6 sel6 vpw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp6 tap6 selb6 vpw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtn7 tap7 sel7 vpw vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtp7 tap7 selb7 vpw vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* decoupling against the fall comparator kick
xcpw vpw vss cap_cmim w=37u l=37u

.ends pwdac
