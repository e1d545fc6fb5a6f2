model characterisation: detector and pump charge per cycle, preset, window comparators
.include header.spice
.include cells.spice
.option method=trap
* straight to source stepping, which the operating point needs anyway
.option gminsteps=0

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

*> xref refgen vl=vl vinit=vinit vh=vh vref_amp=vref_amp ib_saw1=ib_cp2 ib_saw2=ib_cp3 ib_cp=ib_cp1 ib_rise=vaux ib_fall=vaux ib_amp=vaux ib_hi=ib_hi ib_lo=ib_lo vdd=vdd vss=0
{code_ties}
xlow0 low vaux 0 sg13g2_tielo
xlowband lowband vaux 0 sg13g2_tiehi

* detector into the pump on its filter, from vinit: ck_ref behind 50 ohm, ck_fb from a kit buf_8
* as at the end of the tree replica, both through their ckbuf; ck_fb follows ck_ref by the
* offsets of each cycle
vck ck_src 0 pulse(0 {vdd} 0.5n 40p 40p {high} {period})
rck ck_src ck_ref 50
xwck ck_ref 0 cparasitic c=15f
{fb_source}
rfb fb_src fb_r 50
xfbdrv ck_fb fb_r vaux 0 sg13g2_buf_8
xwfb ck_fb 0 cparasitic c=15f
*> xckref ckbuf in=ck_ref out=ck_pd_ref vdd=vdd vss=0
*> xckfb ckbuf in=ck_fb out=ck_pd_fb vdd=vdd vss=0
xwpdref ck_pd_ref 0 cparasitic c=12f
xwpdfb ck_pd_fb 0 cparasitic c=12f
ven en_src 0 pwl(0 0 1n 0 1.04n {vdd})
xen pd_en en_src vaux 0 sg13g2_buf_1
*> xpd pd ref=ck_pd_ref fb=ck_pd_fb en=pd_en ?max=low ?min=low up=up2 upb=upb2 dn=dn2 dnb=dnb2 vdd=vdd vss=0
*> xcp2 cp up=up2 upb=upb2 dn=dn2 dnb=dnb2 ?max=low ?min=low ?miss=low band=kband code0=k0 code1=k1 code2=k2 code3=k3 code4=k4 ibias=ib_cp2 preset=low vinit=vinit vctrl=vctrl2 vdd=vdd vss=0
*> xlf2 lf vctrl=vctrl2 vss=0
xwup2 up2 0 cparasitic c=5f
xwdn2 dn2 0 cparasitic c=5f
xwv2 vctrl2 0 cparasitic c=12f

* the same detector and pump in the low band, at the same code and errors
*> xckref3 ckbuf in=ck_ref out=ck_pd_ref3 vdd=vdd vss=0
*> xckfb3 ckbuf in=ck_fb out=ck_pd_fb3 vdd=vdd vss=0
xwpdref3 ck_pd_ref3 0 cparasitic c=12f
xwpdfb3 ck_pd_fb3 0 cparasitic c=12f
*> xpd3 pd ref=ck_pd_ref3 fb=ck_pd_fb3 en=pd_en ?max=low ?min=low up=up3 upb=upb3 dn=dn3 dnb=dnb3 vdd=vdd vss=0
*> xcp3 cp up=up3 upb=upb3 dn=dn3 dnb=dnb3 ?max=low ?min=low ?miss=low band=lowband code0=k0 code1=k1 code2=k2 code3=k3 code4=k4 ibias=ib_cp3 preset=low vinit=vinit vctrl=vctrl3 vdd=vdd vss=0
*> xlf3 lf vctrl=vctrl3 vss=0
xwup3 up3 0 cparasitic c=5f
xwdn3 dn3 0 cparasitic c=5f
xwv3 vctrl3 0 cparasitic c=12f

* second pump alone: held at vh, then preset towards vinit with up and dn off
xhigh0 high vaux 0 sg13g2_tiehi
vpre pre_src 0 pwl(0 0 {preset_start} 0 {preset_start_edge} {vdd})
xpre preset1 pre_src vaux 0 sg13g2_buf_1
*> xcp1 cp up=low upb=high dn=low dnb=high ?max=low ?min=low ?miss=low band=kband code0=k0 code1=k1 code2=k2 code3=k3 code4=k4 ibias=ib_cp1 preset=preset1 vinit=vinit vctrl=vctrl1 vdd=vdd vss=0
*> xlf1 lf vctrl=vctrl1 vss=0
xwv1 vctrl1 0 cparasitic c=12f
.ic v(vctrl1)={preset_from} v(vctrl2)={start_level} v(vctrl3)={start_level}

* window comparators on a triangle at the pump's slew around each threshold
vtri_hi tri_hi vh pwl({triangle})
vtri_lo tri_lo vl pwl({triangle_lo})
*> xwinhi comp inp=tri_hi inn=vh ibias=ib_hi out=max vdd=vdd vss=0
*> xwinlo comp inp=vl inn=tri_lo ibias=ib_lo out=min vdd=vdd vss=0
xwmax max 0 cparasitic c=10f
xwmin min 0 cparasitic c=10f
xlmax max_load ck_ref max vaux vaux 0 sg13g2_dfrbpq_1
xlmin min_load ck_ref min vaux vaux 0 sg13g2_dfrbpq_1

.control
tran 2p {stop} 0 20p
set wr_singlescale
set wr_vecnames
let ck_pd_ref_v = v(ck_pd_ref)
let ck_ref_v = v(ck_ref)
let ck_pd_fb_v = v(ck_pd_fb)
let ck_fb_v = v(ck_fb)
let up2_v = v(up2)
let dn2_v = v(dn2)
let vctrl2_v = v(vctrl2)
let up3_v = v(up3)
let dn3_v = v(dn3)
let vctrl3_v = v(vctrl3)
let vctrl1_v = v(vctrl1)
let preset_v = v(preset1)
let vinit_v = v(vinit)
let vl_v = v(vl)
let vh_v = v(vh)
let tri_hi_v = v(tri_hi)
let tri_lo_v = v(tri_lo)
let max_v = v(max)
let min_v = v(min)
let vdd_v = v(vdd)
wrdata pump.dat ck_pd_ref_v ck_ref_v ck_pd_fb_v ck_fb_v up2_v dn2_v vctrl2_v up3_v dn3_v vctrl3_v vctrl1_v preset_v vinit_v vl_v vh_v tri_hi_v tri_lo_v max_v min_v vdd_v
.endc
.end
