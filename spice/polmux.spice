.subckt polmux ck sel ck_int hold vdd vss

* inverted path
* 1.5u: sets the inverted path delay equal to the pass-gate path
xmninv ckn ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 3u: twice the nmos
xmpinv ckn ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u

* non-inverted path, pass gate always on
* 3u: about 1 kohm, so the pass path is no slower than the inverter
xmnpass ck vdd ckp vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
* 3u: equal to the nmos, so the pass resistance is flat across the swing
xmppass ck vss ckp vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u

* polarity mux, s high passes ckp
* 3u: mux gates equal to the pass gate, so both paths see the same series switch
xmnmuxp ckp s mx vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
* 3u: as the nmos
xmpmuxp ckp sb mx vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
* 3u: same gate on the inverted side, so ckn and ckp carry equal loads
xmnmuxn ckn sb mx vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
* 3u: as the nmos
xmpmuxn ckn s mx vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u

* output buffer
* 1u: keeps the mux node light
xmnbuf1 mxb mx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 2u: twice the nmos
xmpbuf1 mxb mx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 3u: edges near 40 ps into about 30 fF of flop clocks, trig and wire
xmnbuf2 ck_int mxb vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
* 6u: twice the nmos
xmpbuf2 ck_int mxb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.04p pd=6.58u ps=13.36u

* select retiming
xselr selr selr_n ck_int sel vdd vdd vss sg13g2_dfrbp_1
xselq selq selq_n ck_int selr vdd vdd vss sg13g2_dfrbp_1

* The mux select is delayed so that hold is high before the old clock is cut short.
xseldly seld selr vdd vss sg13g2_dlygate4sd1_1
xselinv1 sb seld vdd vss sg13g2_inv_1
xselinv2 s sb vdd vss sg13g2_inv_1

* hold from the toggle to the new clock's first rising edge
* The new clock is picked ahead of the mux and delayed by two inverters, so hold
* falls only after the ck_int edge has started the saw's own reset pulse.
xtoggle toggle selr selq vdd vss sg13g2_xor2_1
xnewclk newclk ckn ckp selr vdd vss sg13g2_mux2_1
xnewdly1 newclk_n newclk vdd vss sg13g2_inv_1
xnewdly2 newclk_d newclk_n vdd vss sg13g2_inv_1
xhold hold newclk_d toggle vdd vss sg13g2_nor2b_2

.ends polmux
