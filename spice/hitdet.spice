.subckt hitdet cmp rise ck_int code_chg hit miss vdd vss

* clock input, one inv_1 on ck_int
xckinv ck_int_b ck_int vdd vss sg13g2_inv_1
xckbuf ck_buf ck_int_b vdd vss sg13g2_inv_1

* sample clock, about 1 ns after ck_int at typical
* any sample later than the reset plus the amp comparator delay gives the same answer, because
* the ramp is reset at ck_int and the next one cannot cross vref_amp before about 1.8 ns at
* 400 MHz (a trial eight codes above the result). the clear pulse must end before that at slow.
* about half the delay is an rppd-cmim stage, which spreads over corners about as little as the
* comparator does (ratio 1.6 from fast to slow, against 2.0 for kit delay gates).
xdelay1 ck_early ck_buf vdd vss sg13g2_dlygate4sd3_1
xrcdrive rc_in ck_early vdd vss sg13g2_inv_1
* 33 kohm and 15 fF, about 0.4 ns at typical
xrcres rc_in rc_node vss rppd w=0.5u l=64u
xrccap rc_node vss cap_cmim w=3.2u l=3.2u
xrcout ck_late rc_node vdd vss sg13g2_inv_1
xdelaybuf ck_sample ck_late vdd vss sg13g2_buf_1

* clear pulse after each sample
* sd2, not sd1: a 50 ps pulse did not reset the capture flop
xpulsedelay ck_sample_late ck_sample vdd vss sg13g2_dlygate4sd2_1
xpulse clear ck_sample_late ck_sample vdd vss sg13g2_nor2b_1

* code change: code_chg seen on ck_int, then on the sample clock
xchange1 change_ck ck_buf code_chg vdd vdd vss sg13g2_dfrbpq_1
xchange2 change_seen change_seen_b ck_sample change_ck vdd vdd vss sg13g2_dfrbp_1

* capture latch, held clear by the pulse and from code_chg rising until its first sample has passed
xcapreset capture_reset_b code_chg change_seen_b clear vdd vss sg13g2_a21oi_1
xcapture captured cmp vdd capture_reset_b vdd vss sg13g2_dfrbpq_1

* hit, valid for the cycle after each sample
xsample hit ck_sample captured vdd vdd vss sg13g2_dfrbpq_1

* miss: the rise comparator's edge is captured like cmp but sampled about 0.4 ns after ck_int,
* later than a crossing near vh leaves the comparator and earlier than the next ramp can cross
* vl less the window overshoot. the ck_sample flop only retimes it, so miss changes with hit.
xmissclk ck_miss ck_early vdd vss sg13g2_buf_1
xmissdelay ck_miss_late ck_miss vdd vss sg13g2_dlygate4sd2_1
xmisspulse rise_reset_b ck_miss_late ck_miss vdd vss sg13g2_nand2b_1
xrisecapture rise_seen rise vdd rise_reset_b vdd vss sg13g2_dfrbpq_1
xrisesample crossed crossed_b ck_miss rise_seen vdd vdd vss sg13g2_dfrbp_1
xmissout miss ck_sample crossed_b vdd vdd vss sg13g2_dfrbpq_1

.ends
