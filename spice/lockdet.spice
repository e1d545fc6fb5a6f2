.subckt lockdet ref fb hit max min miss early late hit_s max_s min_s miss_s vdd vss

* ref side of the window
* 0.74u/1.12u: inv_1 sizes, about 2.5 fF on the pin
xmrefinvn ref_inv ref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmrefinvp ref_inv ref vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* 0.4u pmos: the slow rising clock edge grows faster towards slow than the flop's setup does,
* which holds the window edges inside 15 to 30 ps at every corner
xmrefclkn ref_clock ref_inv vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmrefclkp ref_clock ref_inv vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmrefdatn ref_slow ref vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmrefdatp ref_slow ref vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* 7 kohm into the flop's d input: an rc part of the window that barely tracks the transistors
xrrefdat ref_slow ref_data vss rppd w=0.5u l=13.5u

* fb side, a copy of the ref side
xmfbinvn fb_inv fb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmfbinvp fb_inv fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xmfbclkn fb_clock fb_inv vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u
xmfbclkp fb_clock fb_inv vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmfbdatn fb_slow fb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmfbdatp fb_slow fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
xrfbdat fb_slow fb_data vss rppd w=0.5u l=13.5u

* window flops
* each samples the other clock, inverted, so the falling data edge with its shorter setup is the one timed
xearly early_q early_raw ref_clock fb_data vdd vdd vss sg13g2_dfrbp_1
xlate late_q late_raw fb_clock ref_data vdd vdd vss sg13g2_dfrbp_1

* falling-edge clock for the outputs, copied on fb as a dummy. every output changes half a
* cycle after the ref rising edge, clear of the logic's capture edge that div4 derives from it.
* the dummy's second stage matters: with a bare inv_1 the fb pin sees more miller charge and
* its side ran 1.2 ps slower.
xsyncinv sync_clock_b ref vdd vss sg13g2_inv_1
xsyncmid sync_clock_mid sync_clock_b vdd vss sg13g2_inv_1
xsyncbuf sync_clock sync_clock_mid vdd vss sg13g2_inv_2
xdummyinv fb_dummy_b fb vdd vss sg13g2_inv_1
xdummymid fb_dummy fb_dummy_b vdd vss sg13g2_inv_1

* late comes from the fb clock, so both outputs are retimed
xearlyretime early sync_clock early_raw vdd vdd vss sg13g2_dfrbpq_1
xlateretime late sync_clock late_raw vdd vdd vss sg13g2_dfrbpq_1

* synchronisers
xhit1 hit_meta sync_clock hit vdd vdd vss sg13g2_dfrbpq_1
xhit2 hit_s sync_clock hit_meta vdd vdd vss sg13g2_dfrbpq_1
xmax1 max_meta sync_clock max vdd vdd vss sg13g2_dfrbpq_1
xmax2 max_s sync_clock max_meta vdd vdd vss sg13g2_dfrbpq_1
xmin1 min_meta sync_clock min vdd vdd vss sg13g2_dfrbpq_1
xmin2 min_s sync_clock min_meta vdd vdd vss sg13g2_dfrbpq_1
xmiss1 miss_meta sync_clock miss vdd vdd vss sg13g2_dfrbpq_1
xmiss2 miss_s sync_clock miss_meta vdd vdd vss sg13g2_dfrbpq_1

.ends
