.subckt div4 ck rst clk_logic vdd vss

* reset, both polarities
* 0.5u: drives the two 0.5u precharge-node reset gates
xmnrst rst_n rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1u: twice the nmos
xmprst rst_n rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* two toggle stages in ripple, the second clocked by the first
xstage1 ck rst rst_n half vdd vss div4_stage
xstage2 half rst rst_n quarter_n vdd vss div4_stage

* output, low during rst
* 2u: 40 ps edges into buf_4 and 20 fF of wire
xmnout clk_logic quarter_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 4u: twice the nmos
xmpout clk_logic quarter_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u

.ends div4

* TSPC flop with its output fed back as D, so q toggles on each rising ck edge.
* rst holds a low, b high and q low. These states agree with either ck level, so q
* keeps still at release and toggles only on a later rising edge.
.subckt div4_stage ck rst rst_n out vdd vss

* input stage, a is not q while ck is low
* 1.5u: three-high pull-up, about as strong as the 0.5u pull-down
xmpin1 pin1 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 1.5u: as above
xmpin2 pin2 q pin1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 1.5u: as above
xmpin3 a ck pin2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* 0.5u: single pull-down
xmnin a q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.5u: reset
xmnina a rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* precharge stage, b high while ck is low
* 1u: precharge as strong as the evaluating stack
xmppre b ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.5u: reset, meets no fight because a is low
xmpprer b rst_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 1u: evaluates b through a two-high stack
xmnpre1 b a nin vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1u: as above
xmnpre2 nin ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output stage, q is not b while ck is high
* 1u: single pull-up
xmpout q b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1u: two-high pull-down
xmnout1 q ck nout vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1u: as above
xmnout2 nout b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 0.5u: reset, holds q through ck-low phases
xmnoutr q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* static output, the next stage's clock
* 0.8u: sharp edges into the next stage's 4.5 um of clocked gates
xmninv out q vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* 1.6u: twice the nmos
xmpinv out q vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u

.ends div4_stage
