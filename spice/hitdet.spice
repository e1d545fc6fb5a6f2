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

* miss: a rise edge sets a latch of two nand gates, read at ck_miss (0.37 ns after ck_int at
* typical) and then cleared by a pulse as long as the set pulse. a kit flop in the latch's
* place was blind for about 480 ps around its sample, which reached the earliest crossing of
* the next ramp. ck_sample only retimes the result, so miss changes with hit.
xrisedly rise_late rise vdd vss sg13g2_dlygate4sd2_1
xriseinv rise_late_b rise_late vdd vss sg13g2_inv_1
xriseset rise_set_n rise rise_late_b vdd vss sg13g2_nand2_1
xlatch1 rise_seen rise_set_n rise_seen_b vdd vss sg13g2_nand2_1
xlatch2 rise_seen_b rise_clear_n rise_seen vdd vss sg13g2_nand2_1

xmissdly1 ck_miss_early ck_buf vdd vss sg13g2_dlygate4sd2_1
xmissdly2 ck_miss ck_miss_early vdd vss sg13g2_dlygate4sd1_1
xmisssample crossed crossed_b ck_miss rise_seen vdd vdd vss sg13g2_dfrbp_1
* the clear starts a buffer after the sample clock, for the flop's hold time
xclrbuf ck_clear ck_miss vdd vss sg13g2_buf_1
xclrdly ck_clear_late ck_clear vdd vss sg13g2_dlygate4sd2_1
xclrinv ck_clear_late_b ck_clear_late vdd vss sg13g2_inv_1
xclrpulse rise_clear_n ck_clear ck_clear_late_b vdd vss sg13g2_nand2_1
xmissout miss ck_sample crossed_b vdd vdd vss sg13g2_dfrbpq_1

.ends
