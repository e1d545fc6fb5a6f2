.subckt lockdet ref fb hit max min miss clk_logic early late hit_s max_s min_s miss_s vdd vss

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
xearly early_q early_raw ref_clock fb_data window_clear_b vdd vss sg13g2_dfrbp_1
xlate late_q late_raw fb_clock ref_data window_clear_b vdd vss sg13g2_dfrbp_1

* window flops reset after every retiming edge, so each sample starts from the set state.
* a flop that kept its last state moved its edge by 35 ps towards that state: the slave's
* charge, fed back through its opening transmission gate, decides a master node that the
* cell's weak input stage is still slewing.
xclearstart window_clear_start sync_clock vdd vss sg13g2_dlygate4sd1_1
xclearend window_clear_end window_clear_start vdd vss sg13g2_dlygate4sd1_1
xclearendinv window_clear_end_b window_clear_end vdd vss sg13g2_inv_1
xclear window_clear_b window_clear_start window_clear_end_b vdd vss sg13g2_nand2_1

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
xmax2 max_sync sync_clock max_meta vdd vdd vss sg13g2_dfrbpq_1
xmin1 min_meta sync_clock min vdd vdd vss sg13g2_dfrbpq_1
xmin2 min_sync sync_clock min_meta vdd vdd vss sg13g2_dfrbpq_1
xmiss1 miss_meta sync_clock miss vdd vdd vss sg13g2_dfrbpq_1
xmiss2 miss_sync sync_clock miss_meta vdd vdd vss sg13g2_dfrbpq_1

* flag hold over the logic period
* max, min and miss can be high in one reference cycle of four, and the logic samples once in
* four, so each is or-ed over the cycles between two logic samples. restart_b is low at the
* first sync clock edge after clk_logic rises, while the sample of clk_logic from the edge
* before is still low, and the hold then takes the new flag alone.
xlogicseen logic_seen logic_seen_b sync_clock clk_logic vdd vdd vss sg13g2_dfrbp_1
xrestart restart_b clk_logic logic_seen_b vdd vss sg13g2_nand2_1
xmaxor max_next max_s restart_b max_sync vdd vss sg13g2_a21o_1
xmaxhold max_s sync_clock max_next vdd vdd vss sg13g2_dfrbpq_1
xminor min_next min_s restart_b min_sync vdd vss sg13g2_a21o_1
xminhold min_s sync_clock min_next vdd vdd vss sg13g2_dfrbpq_1
xmissor miss_next miss_s restart_b miss_sync vdd vss sg13g2_a21o_1
xmisshold miss_s sync_clock miss_next vdd vdd vss sg13g2_dfrbpq_1

.ends
