window testbench: vctrl overshoot past vh and vl before the window stops the pump
.include header.spice
.include ../spice/ckbuf.spice
.include ../spice/refgen.spice
.include ../spice/pd.spice
.include ../spice/cp.spice
.include ../spice/lf.spice
.include ../spice/comp.spice
.option method=trap
* the operating point converges without gmin stepping
.option itl1=1000

vdd vdd 0 {vdd}

* clocks: 400 MHz, 40 ps edges behind 50 ohm, through the matched input buffers;
* ck_fb leads by 1.1 ns (vctrl driven up) or lags by 1.1 ns (driven down)
vref refs 0 dc 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
vfb fbs 0 dc 0 pulse(0 {vdd} 2.4n 40p 40p 1.21n 2.5n)
rref refs refr 50
rfb fbs fbr 50
xbref refr ck_ref vdd 0 ckbuf
xbfb fbr ck_fb vdd 0 ckbuf
xwref ck_ref 0 cparasitic c=12f
xwfb ck_fb 0 cparasitic c=12f

* pd_en and preset from logic registers: vctrl starts at vinit, the detector arms at 4 ns
ven ens 0 dc 0 pwl(0 0 4n 0 4.05n {vdd})
xben en ens vdd 0 sg13g2_buf_1
vpre pres 0 dc {vdd} pwl(0 {vdd} 4n {vdd} 4.05n 0)
xbpre preset pres vdd 0 sg13g2_buf_1

* code 31, the largest pump current, so the fastest vctrl; low band off, miss low
vc1 c1 0 dc {vdd}
xtie0 code0 c1 vdd 0 sg13g2_buf_1
xtie1 code1 c1 vdd 0 sg13g2_buf_1
xtie2 code2 c1 vdd 0 sg13g2_buf_1
xtie3 code3 c1 vdd 0 sg13g2_buf_1
xtie4 code4 c1 vdd 0 sg13g2_buf_1
xtieb band 0 vdd 0 sg13g2_buf_1
xtiem miss 0 vdd 0 sg13g2_buf_1

* detector, pump and filter as in the loop
xpd ck_ref ck_fb en up upb dn dnb vdd 0 pd
xwup up 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f
xref vl vinit vh vref_amp vdd vdd ib_cp ib_rise vdd vdd ib_hi ib_lo vdd 0 refgen
xcp up upb dn dnb max min miss band code0 code1 code2 code3 code4 ib_cp preset vinit vctrl vdd
+ 0 cp
xlf vctrl 0 lf
xwv vctrl 0 cparasitic c=12f

* window comparators on vctrl, into the pump and the lock detector's synchroniser flops;
* the rise comparator's vctrl input as a load, its ramp held low
xwinhi vctrl vh ib_hi max vdd 0 comp
xwinlo vl vctrl ib_lo min vdd 0 comp
xwmax max 0 cparasitic c=10f
xwmin min 0 cparasitic c=10f
xlmax lqmax 0 max vdd vdd 0 sg13g2_dfrbpq_1
xlmin lqmin 0 min vdd vdd 0 sg13g2_dfrbpq_1
vramp ramp 0 dc 0
xrise ramp vctrl ib_rise orise vdd 0 comp
xwib1 ib_hi 0 cparasitic c=10f
xwib2 ib_lo 0 cparasitic c=10f

.control
setplot const
let vddv = 0
let over = vector(2)
let delays = vector(2)
let slews = vector(2)
let j = 0
op
let const.vddv = v(vdd)

* up: run until vctrl has passed vh and the pump has stopped, overshoot with the charge
* that was still in flight
tran 5p 40n 0 10p
meas tran t_cross when v(vctrl)=v(vh) rise=1
meas tran t_flag when v(max)=0.6 rise=1
meas tran peak max v(vctrl) from=4n to=40n
meas tran vh_level find v(vh) at=39n
let before = t_cross - 5e-9
meas tran v_before find v(vctrl) at=$&before
let const.over[0] = peak - vh_level
let const.delays[0] = t_flag - t_cross
let const.slews[0] = (vh_level - v_before)/5e-9
if t_flag < t_cross
  echo "window check failed: max rose before vctrl reached vh"
end

* dn: the same towards vl
alter @vfb[pulse] = [ 0 $&vddv 2.1e-9 40e-12 40e-12 1.21e-9 2.5e-9 ]
tran 5p 40n 0 10p
meas tran t_cross when v(vctrl)=v(vl) fall=1
meas tran t_flag when v(min)=0.6 rise=1
meas tran trough min v(vctrl) from=4n to=40n
meas tran vl_level find v(vl) at=39n
let before = t_cross - 5e-9
meas tran v_before find v(vctrl) at=$&before
let const.over[1] = vl_level - trough
let const.delays[1] = t_flag - t_cross
let const.slews[1] = (v_before - vl_level)/5e-9
if t_flag < t_cross
  echo "window check failed: min rose before vctrl reached vl"
end

let overshoot_hi_mv = over[0]*1e3
let overshoot_lo_mv = over[1]*1e3
let window_delay_hi_ps = delays[0]*1e12
let window_delay_lo_ps = delays[1]*1e12
let slew_hi_mv_per_ns = slews[0]*1e-6
let slew_lo_mv_per_ns = slews[1]*1e-6
echo "overshoot_hi_mv = $&overshoot_hi_mv"
echo "overshoot_lo_mv = $&overshoot_lo_mv"
echo "window_delay_hi_ps = $&window_delay_hi_ps"
echo "window_delay_lo_ps = $&window_delay_lo_ps"
echo "slew_hi_mv_per_ns = $&slew_hi_mv_per_ns"
echo "slew_lo_mv_per_ns = $&slew_lo_mv_per_ns"
.endc
.end
