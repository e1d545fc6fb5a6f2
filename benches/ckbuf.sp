ckbuf testbench
.include header.spice
.include ../spice/ckbuf.spice
.include ../spice/polmux.spice
.include ../spice/pd.spice
.option method=trap gminsteps=0

* the three buffers on vdd, everything else on vaux
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* ck_ref 400 MHz, 40 ps edges behind 50 ohm, with the top level's wire estimate
vref refs 0 pulse(0 {vdd} 0.5n 40p 40p 1.21n 2.5n)
rref refs ck_ref 50
xwref ck_ref 0 cparasitic c=15f

* ck_fb from the end of the tree replica, a kit buffer, 100 ps behind ck_ref
vfb fbs 0 pulse(0 {vdd} 0.6n 40p 40p 1.21n 2.5n)
rfb fbs fbr 50
xtree ck_fb fbr vaux 0 sg13g2_buf_8
xwfb ck_fb 0 cparasitic c=15f

xbmux ck_ref ck_mux vdd 0 ckbuf
xbref ck_ref ck_pd_ref vdd 0 ckbuf
xbfb ck_fb ck_pd_fb vdd 0 ckbuf

* loads: polmux and the phase detector, with the top level's wire estimates
vsel sel 0 dc {vdd}
xmux ck_mux sel ck_int hold vaux 0 polmux
xwint ck_int 0 cparasitic c=30f
xwmux ck_mux 0 cparasitic c=8f
ven en 0 dc {vdd}
xpd ck_pd_ref ck_pd_fb en up upb dn dnb vaux 0 pd
xwpdref ck_pd_ref 0 cparasitic c=12f
xwpdfb ck_pd_fb 0 cparasitic c=12f

.control
tran 2p 12.5n 0 5p
let half = v(vdd)[0]/2
let lo = 0.2*v(vdd)[0]
let hi = 0.8*v(vdd)[0]

meas tran ref_rise when v(ck_ref)=$&half rise=3
meas tran ref_fall when v(ck_ref)=$&half fall=3
meas tran fb_rise when v(ck_fb)=$&half rise=3
meas tran fb_fall when v(ck_fb)=$&half fall=3
meas tran mux_rise when v(ck_mux)=$&half rise=3
meas tran mux_fall when v(ck_mux)=$&half fall=3
meas tran pdref_rise when v(ck_pd_ref)=$&half rise=3
meas tran pdref_fall when v(ck_pd_ref)=$&half fall=3
meas tran pdfb_rise when v(ck_pd_fb)=$&half rise=3
meas tran pdfb_fall when v(ck_pd_fb)=$&half fall=3

* output edges, 20 to 80 percent
meas tran mux_lo_r when v(ck_mux)=$&lo rise=3
meas tran mux_hi_r when v(ck_mux)=$&hi rise=3
meas tran mux_hi_f when v(ck_mux)=$&hi fall=3
meas tran mux_lo_f when v(ck_mux)=$&lo fall=3
meas tran pd_lo_r when v(ck_pd_ref)=$&lo rise=3
meas tran pd_hi_r when v(ck_pd_ref)=$&hi rise=3
meas tran pd_hi_f when v(ck_pd_ref)=$&hi fall=3
meas tran pd_lo_f when v(ck_pd_ref)=$&lo fall=3

meas tran supply avg i(vdd) from=5n to=12.5n

let mux_r = (mux_rise - ref_rise)*1e12
let mux_f = (mux_fall - ref_fall)*1e12
let pdref_r = (pdref_rise - ref_rise)*1e12
let pdref_f = (pdref_fall - ref_fall)*1e12
let pdfb_r = (pdfb_rise - fb_rise)*1e12
let pdfb_f = (pdfb_fall - fb_fall)*1e12
let mux_asym = mux_r - mux_f
let pdref_asym = pdref_r - pdref_f
let pdfb_asym = pdfb_r - pdfb_f
let pair_rise = pdfb_r - pdref_r
let pair_fall = pdfb_f - pdref_f
let mux_tr = (mux_hi_r - mux_lo_r)*1e12
let mux_tf = (mux_lo_f - mux_hi_f)*1e12
let pd_tr = (pd_hi_r - pd_lo_r)*1e12
let pd_tf = (pd_lo_f - pd_hi_f)*1e12
let power = -supply*v(vdd)[0]*1e6/3

echo "delay_rise_ps = $&mux_r"
echo "delay_fall_ps = $&mux_f"
echo "asym_ps = $&mux_asym"
echo "out_rise_time_ps = $&mux_tr"
echo "out_fall_time_ps = $&mux_tf"
echo "pd_ref_delay_rise_ps = $&pdref_r"
echo "pd_ref_delay_fall_ps = $&pdref_f"
echo "pd_ref_asym_ps = $&pdref_asym"
echo "pd_fb_delay_rise_ps = $&pdfb_r"
echo "pd_fb_delay_fall_ps = $&pdfb_f"
echo "pd_fb_asym_ps = $&pdfb_asym"
echo "pd_pair_skew_rise_ps = $&pair_rise"
echo "pd_pair_skew_fall_ps = $&pair_fall"
echo "pd_out_rise_time_ps = $&pd_tr"
echo "pd_out_fall_time_ps = $&pd_tf"
echo "power_each_uw = $&power"
.endc
.end
