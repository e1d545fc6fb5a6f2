.subckt ckbuf in out vdd vss

* input stage
* 1u: about 5 fF on ck_ref or on the tree replica output
xmn1 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u: twice the nmos for equal rise and fall at mid
xmp1 mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output stage
* 3u: also charges the polmux pass-gate path, edges near 40 ps
xmn2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
* 6u: rise minus fall within 4 ps at every corner
xmp2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u

.ends ckbuf
