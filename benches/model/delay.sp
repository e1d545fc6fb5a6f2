model characterisation: clock path, rise comparator on its ramp, og, hitdet, Select toggle
.include header.spice
.include cells.spice
.option method=trap
* straight to source stepping: dynamic and true gmin stepping fail on this deck and take
* twenty seconds to do so
.option gminsteps=0

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* references and bias
* the offset instance takes the two one-unit window sinks together, a timing comparator's bias
*> xref refgen vl=vl vinit=vinit vh=vh vref_amp=vref_amp ib_saw1=ib_saw1 ib_saw2=ib_saw2 ib_cp=vaux ib_rise=ib_rise ib_fall=ib_fall ib_amp=ib_amp ib_hi=ib_offset ib_lo=ib_offset vdd=vdd vss=0

* reference clock, 40 ps edges behind 50 ohm, with one longer cycle
{clock_source}
rck ck_src ck_ref 50
xwck ck_ref 0 cparasitic c=15f

* logic outputs: Select falls once, reset of the divider, slope code from tie cells
vsel sel_src 0 pwl(0 {vdd} {toggle} {vdd} {toggle_end} 0)
xsel sel sel_src vaux 0 sg13g2_buf_1
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
xrst rst rst_src vaux 0 sg13g2_buf_1
* og leaves reset a cycle later than the divider, so that the ramps' first cycle from the
* operating point does not reach it
vogrst og_rst_src 0 pwl(0 {vdd} {og_release} {vdd} {og_release_end} 0)
xogrst og_rst og_rst_src vaux 0 sg13g2_buf_1
{code_ties}

* vctrl set by a pulse through a high resistance at each ck_ref edge and left to float on the
* loop filter through the ramp, as the pump leaves it in the loop
vctrl_src vctrl_drive 0 pwl({vctrl_points})
rctrl vctrl_drive vctrl {drive_resistance}
*> xlf lf vctrl=vctrl vss=0
xwvctrl vctrl 0 cparasitic c=12f

* clock path and delay line as in the top level
*> xckmux ckbuf in=ck_ref out=ck_mux vdd=vdd vss=0
xwckmux ck_mux 0 cparasitic c=8f
*> xmux polmux ck=ck_mux sel=sel ck_int=ck_int hold=hold vdd=vdd vss=0
xwckint ck_int 0 cparasitic c=15f
xwhold hold 0 cparasitic c=6f
*> xsaw1 saw trig=ck_int hold=hold code0=k0 code1=k1 code2=k2 code3=k3 code4=k4 band=kband ibias=ib_saw1 ramp=ramp1 vdd=vdd vss=0
*> xrise comp inp=ramp1 inn=vctrl ibias=ib_rise out=vout_rise vdd=vdd vss=0
*> xamp comp inp=ramp1 inn=vref_amp ibias=ib_amp out=cmp_amp vdd=vdd vss=0
*> xsaw2 saw trig=vout_rise hold=0 code0=k0 code1=k1 code2=k2 code3=k3 code4=k4 band=kband ibias=ib_saw2 ramp=ramp2 vdd=vdd vss=0 | inputs=1
* fall comparator on vpw at duty code 4, the logic's default: a higher threshold such as vinit
* leaves og too little time to clear between a fall and the next rise at slow
xduty0 d0 vaux 0 sg13g2_tielo
xduty1 d1 vaux 0 sg13g2_tielo
xduty2 d2 vaux 0 sg13g2_tiehi
*> xdac pwdac duty0=d0 duty1=d1 duty2=d2 vpw=vpw vdd=vdd vss=0
xwvpw vpw 0 cparasitic c=6f
*> xfall comp inp=ramp2 inn=vpw ibias=ib_fall out=vout_fall vdd=vdd vss=0
*> xog og rise=vout_rise fall=vout_fall rst=og_rst out=dll_out vdd=vdd vss=0
*> xhit hitdet cmp=cmp_amp ?rise=vout_rise ck_int=ck_int code_chg=0 hit=hit ?miss=miss vdd=vdd vss=0
xwramp1 ramp1 0 cparasitic c=4f
xwramp2 ramp2 0 cparasitic c=4f
xwrise vout_rise 0 cparasitic c=10f
xwfall vout_fall 0 cparasitic c=6f
xwamp cmp_amp 0 cparasitic c=6f
xwhit hit 0 cparasitic c=8f
xlhit hit_load ck_ref hit vaux vaux 0 sg13g2_dfrbpq_1

* first stage of the tree replica
xwout dll_out 0 cparasitic c=10f
xtree tree1 dll_out vaux 0 sg13g2_buf_8
xwtree dll_out 0 cparasitic c=60f

* divider and one logic register on it, toggling each logic cycle
*> xdiv div4 ck=ck_ref rst=rst clk_logic=clk_logic vdd=vdd vss=0
xwclk clk_logic 0 cparasitic c=20f
xclkbuf clk_tree clk_logic vaux 0 sg13g2_buf_4
xlogic logic_q clk_tree logic_d vaux vaux 0 sg13g2_dfrbpq_1
xlogicinv logic_d logic_q vaux 0 sg13g2_inv_1
xlogicout logic_out logic_q vaux 0 sg13g2_buf_1
xwlogic logic_out 0 cparasitic c=20f

* offset instance at vinit: a slow triangle of +-20 mV, so the delay cancels in the mean of the
* two switching points
vofs ofsp vinit pwl(0 -20m 2n -20m 7n 20m 12n -20m)
*> xoffset comp inp=ofsp inn=vinit ibias=ib_offset out=offset_out vdd=vaux vss=0
xloffset offset_load offset_out vaux 0 sg13g2_inv_2
xwoffset offset_out 0 cparasitic c=10f

* both ramps start from ground and Select's retiming flops (the slave node of the kit flop is
* its q) hold the non-inverted clock, as after a reset. from the bare operating point the first
* cycle toggled Select, the rise ramp ran unreset into its ceiling, and the kick on its source
* gates lifted the ramp current by about 45% for the rest of the run
.ic v(ramp1)=0 v(ramp2)=0 v(xmux.xselr.net5)={supply} v(xmux.xselq.net5)={supply}

.control
tran 2p {stop} 0 20p
set wr_singlescale
set wr_vecnames
let ck_ref_v = v(ck_ref)
let ck_int_v = v(ck_int)
let ramp_v = v(ramp1)
let vctrl_v = v(vctrl)
let rise_v = v(vout_rise)
let out_v = v(dll_out)
let hit_v = v(hit)
let miss_v = v(miss)
let amp_v = v(cmp_amp)
let offset_v = v(offset_out)
let ofsp_v = v(ofsp)
let vinit_v = v(vinit)
let clk_v = v(clk_logic)
let logic_v = v(logic_out)
let vdd_v = v(vdd)
wrdata delay.dat ck_ref_v ck_int_v ramp_v vctrl_v rise_v out_v hit_v miss_v amp_v offset_v ofsp_v vinit_v clk_v logic_v vdd_v
.endc
.end
