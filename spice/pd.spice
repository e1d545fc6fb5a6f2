.subckt pd ref fb en up upb dn dnb vdd vss

* arming
* refn clocks the flop on the falling edge of ref, fbn is its twin so ref and fb see equal loads
xinvr refn ref vdd vss sg13g2_inv_1
xinvf fbn fb vdd vss sg13g2_inv_1
xarm armed armedb refn en en vdd vss sg13g2_dfrbp_1

* stage clocks
* both are delayed by the arming latency (flop, reset gate and precharge, near 300 ps at typical),
* which centres the window of the first pairing on the falling edge of ref
xdr1 refd1 ref vdd vss sg13g2_dlygate4sd1_1
xdr2 refd2 refd1 vdd vss sg13g2_dlygate4sd1_1
xdr3 refd3 refd2 vdd vss sg13g2_buf_1
xdr4 refd refd3 vdd vss sg13g2_buf_1
xdf1 fbd1 fb vdd vss sg13g2_dlygate4sd1_1
xdf2 fbd2 fbd1 vdd vss sg13g2_dlygate4sd1_1
xdf3 fbd3 fbd2 vdd vss sg13g2_buf_1
xdf4 fbd fbd3 vdd vss sg13g2_buf_1

* reset when both stages have fired or while disarmed
xrst rst bref bfb armed vdd vss sg13g2_o21ai_1

* ref stage
* 1.2u: precharges aref within about 50 ps of reset release
xmref1 sref rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmref2 aref refd sref vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
* 0.4u: discharge is not timing critical once both stages have fired
xmref3 aref rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
* 0.8u: bref drives the nor and the reset gate, about 5 fF
xmref4 bref aref vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmref5 bref refd nref vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmref6 nref aref vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* fb stage, a copy of the ref stage
xmfb1 sfb rst vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmfb2 afb fbd sfb vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmfb3 afb rst vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xmfb4 bfb afb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmfb5 bfb fbd nfb vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmfb6 nfb afb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* up driver pair
* the first stage rises through two pmos in series: it trims the start of every command and
* keeps the reset overlap near 190 ps at typical
xmgupa sgup bfb vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
xmgupb up0 bfb sgup vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
xmgupn up0 bfb vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
* inv_4: sharp edges into the pump's switch drive and the wire
xiup1 up1 up0 vdd vss sg13g2_inv_2
xiup2 up up1 vdd vss sg13g2_inv_4
* 1.69u/2.1u: sets where upb falls against the rise of up, and with it the pump's
* steering overlap; this size centres the static offset between slow and fast
xmuptn up0 vdd upt vss sg13_lv_nmos w=1.69u l=0.13u ng=1 ad=0.575p as=0.575p pd=4.06u ps=4.06u
xmuptp up0 vss upt vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
xiup3 upb upt vdd vss sg13g2_inv_4

* dn driver pair, a copy of the up pair
xmgdna sgdn bref vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
xmgdnb dn0 bref sgdn vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=0.426p as=0.762p pd=3u ps=5.84u
xmgdnn dn0 bref vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=0.281p as=0.503p pd=2.24u ps=4.32u
xidn1 dn1 dn0 vdd vss sg13g2_inv_2
xidn2 dn dn1 vdd vss sg13g2_inv_4
xmdntn dn0 vdd dnt vss sg13_lv_nmos w=1.69u l=0.13u ng=1 ad=0.575p as=0.575p pd=4.06u ps=4.06u
xmdntp dn0 vss dnt vdd sg13_lv_pmos w=2.1u l=0.13u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u
xidn3 dnb dnt vdd vss sg13g2_inv_4

.ends pd
