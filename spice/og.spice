.subckt og rise fall rst out vdd vss

* edge flops, the fall flop takes the rise flop's state
xffrise rise vdd clear_n qr qr_n vdd vss og_flop
xfffall fall qr clear_n qf qf_n vdd vss og_flop

* clear when both are set, or on rst
* The clear loop (qf up, clear, q down, clear released) must end before the next rise
* edge, 0.76 ns after a fall edge at 69.5% duty and 400 MHz. 4u and 5u keep clear_n
* sharp into the 13 um of clear inputs, so about 215 ps remain at slow.
xmnclr1 clear_n qf clr_s vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xmnclr2 clr_s qr vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
* 1.5u: rst only needs to hold clear_n low
xmnclr3 clear_n rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmpclr1 clr_p qr vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3 ad=1.05p as=1.05p pd=7.927u ps=7.927u
xmpclr2 clr_p qf vdd vdd sg13_lv_pmos w=5u l=0.13u ng=3 ad=1.05p as=1.05p pd=7.927u ps=7.927u
xmpclr3 clear_n rst clr_p vdd sg13_lv_pmos w=5u l=0.13u ng=3 ad=1.05p as=1.05p pd=7.927u ps=7.927u

* output, qr and not qf
* Both edges come from the same clock-to-q. The inverter on qf lengthens the falling
* path by one stage, which the series pull-down on the rising path takes up.
* At a clear qr falls one inverter before qf_b rises, so out_n has no glitch.
* 0.74u: kit inverter sizes, about the load of the qr input of the nand
xmninv qf_b qf vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmpinv qf_b qf vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* 1u: series pull-down sets the rising edge, 1.5u pull-ups the falling edge
xmnout1 out_n qr out_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnout2 out_s1 qf_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpout1 out_n qr vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmpout2 out_n qf_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* output buffer
* 0.6u: light load on out_n
xmnb0 pre out_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmpb0 pre out_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* 1.5u: drives the output stage in about 45 ps
xmnb1 pre_n pre vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmpb1 pre_n pre vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
* 3u: edges near 50 ps into buf_8 and 30 fF of wire
xmnb2 out pre_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
xmpb2 out pre_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 ad=1.26p as=1.26p pd=9.26u ps=9.26u

.ends og

* Positive-edge flop of six nand gates with an active-low clear. The kit flop took 0.85 ns
* at slow to clear itself and recover, too long for the 69.5% duty code at 400 MHz.
.subckt og_flop clk d clear_n q q_n vdd vss

* n1, 1u: recovery path only
xmnn11 n1 n4 n1_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnn12 n1_s1 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpn11 n1 n4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpn12 n1 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* n2, active-low set
* 2u stack, 1.5u pull-ups: first of the two gates from the clock edge to q
xmnn21 n2 clk n2_s1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnn22 n2_s1 n1 n2_s2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnn23 n2_s2 clear_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpn21 n2 clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmpn22 n2 n1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmpn23 n2 clear_n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* n3, active-low reset
* 1.5u stack, 1u pull-ups: off the set path, loads q_n
xmnn31 n3 clk n3_s1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnn32 n3_s1 n2 n3_s2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnn33 n3_s2 n4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmpn31 n3 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpn32 n3 n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpn33 n3 n4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* n4, input gate
* 0.74u: keeps clear_n and d lightly loaded
xmnn41 n4 n3 n4_s1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmnn42 n4_s1 d n4_s2 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmnn43 n4_s2 clear_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmpn41 n4 n3 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmpn42 n4 d vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmpn43 n4 clear_n vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* q
* 2u: drives the clear gate, the nand or the next flop's d, and wire
xmnq1 q n2 q_s1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnq2 q_s1 q_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpq1 q n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpq2 q q_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* q_n
* 1u stack, 0.74u pull-ups: sets q low on a clear, light on clear_n
xmnqb1 q_n q qb_s1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnqb2 qb_s1 n3 qb_s2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnqb3 qb_s2 clear_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpqb1 q_n q vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmpqb2 q_n n3 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
xmpqb3 q_n clear_n vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

.ends og_flop
