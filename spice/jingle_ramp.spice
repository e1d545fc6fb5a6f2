.subckt jingle_ramp ck_ref ck_fb dll_out code0 code1 code2 code3 code4 band sel pd_en preset
+ code_chg duty0 duty1 duty2 rst hit_s max_s min_s miss_s early late clk_logic vctrl vdd vss

* input buffers, matched for the detector
xckmux ck_ref ck_mux vdd vss ckbuf
xckref ck_ref ck_pd_ref vdd vss ckbuf
xckfb ck_fb ck_pd_fb vdd vss ckbuf

* polarity switch
xmux ck_mux sel ck_int hold vdd vss polmux

* delay line
xsaw1 ck_int hold band code0 code1 code2 code3 code4 ib_saw1 ramp1 vdd vss saw
xrise ramp1 vctrl ib_rise vout_rise vdd vss comp
xamp ramp1 vref_amp ib_amp cmp_amp vdd vss comp
xsaw2 vout_rise vss band code0 code1 code2 code3 code4 ib_saw2 ramp2 vdd vss saw inputs=1
xfall ramp2 vpw ib_fall vout_fall vdd vss comp
xog vout_rise vout_fall rst dll_out vdd vss og
xhit cmp_amp vout_rise ck_int code_chg hit miss vdd vss hitdet

* detector, pump and filter
xpd ck_pd_ref ck_pd_fb pd_en up upb dn dnb vdd vss pd
xcp up upb dn dnb max min miss band code0 code1 code2 code3 code4 ib_cp preset vinit vctrl vdd vss
+ cp
xlf vctrl vss lf

* control window
xwinhi vctrl vh ib_hi max vdd vss comp
xwinlo vl vctrl ib_lo min vdd vss comp

* references
xref vl vinit vh vref_amp ib_saw1 ib_saw2 ib_cp ib_rise ib_fall ib_amp ib_hi ib_lo vdd vss refgen
xdac duty0 duty1 duty2 vpw vdd vss pwdac

* lock detector, synchronisers and logic clock
xlock ck_ref ck_fb hit max min miss clk_logic early late hit_s max_s min_s miss_s vdd vss lockdet
xdiv ck_ref rst clk_logic vdd vss div4

* wire loads, estimated for a 120 um by 160 um floorplan at 0.15 fF/um
xw_ck_mux ck_mux vss cparasitic c=8f
xw_ck_pd_ref ck_pd_ref vss cparasitic c=12f
xw_ck_pd_fb ck_pd_fb vss cparasitic c=12f
xw_ck_int ck_int vss cparasitic c=15f
xw_hold hold vss cparasitic c=6f
xw_ramp1 ramp1 vss cparasitic c=4f
xw_ramp2 ramp2 vss cparasitic c=4f
xw_vout_rise vout_rise vss cparasitic c=10f
xw_vout_fall vout_fall vss cparasitic c=6f
xw_cmp_amp cmp_amp vss cparasitic c=6f
xw_hit hit vss cparasitic c=8f
xw_miss miss vss cparasitic c=8f
xw_up up vss cparasitic c=5f
xw_upb upb vss cparasitic c=5f
xw_dn dn vss cparasitic c=5f
xw_dnb dnb vss cparasitic c=5f
xw_vctrl vctrl vss cparasitic c=12f
xw_max max vss cparasitic c=10f
xw_min min vss cparasitic c=10f
xw_vl vl vss cparasitic c=8f
xw_vinit vinit vss cparasitic c=8f
xw_vh vh vss cparasitic c=8f
xw_vref_amp vref_amp vss cparasitic c=8f
xw_vpw vpw vss cparasitic c=6f
xw_ib_saw1 ib_saw1 vss cparasitic c=10f
xw_ib_saw2 ib_saw2 vss cparasitic c=10f
xw_ib_cp ib_cp vss cparasitic c=10f
xw_ib_rise ib_rise vss cparasitic c=10f
xw_ib_fall ib_fall vss cparasitic c=10f
xw_ib_amp ib_amp vss cparasitic c=10f
xw_ib_hi ib_hi vss cparasitic c=10f
xw_ib_lo ib_lo vss cparasitic c=10f
xw_dll_out dll_out vss cparasitic c=10f
xw_ck_ref ck_ref vss cparasitic c=15f
xw_ck_fb ck_fb vss cparasitic c=15f
.ends jingle_ramp
