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

* clocks: 400 MHz, 40 ps edges behind 50 ohm, through the matched input buffers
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
let offsets = vector(4)
let offsets[0] = 1.15e-9
let offsets[1] = 1.0e-9
let offsets[2] = 0.85e-9
let offsets[3] = 0.7e-9
let over = vector(2)
let over[0] = -1
let over[1] = -1
let atflag = vector(2)
let lags = vector(2)
let slews = vector(2)
let chatter = vector(2)
let chatter[0] = -1
let chatter[1] = -1
let j = 0
let k = 0
let td = 0
let stop = 0
let before = 0
let cross = 0
op
let const.vddv = v(vdd)

* ck_fb leads by each offset (up, j = 0) or lags by it (dn, j = 1). Each offset gives another
* step per cycle, so the crossing lands at another point of a command. The overshoot is the
* furthest vctrl gets past the threshold until 5 ns after the flag first rises, which takes in
* the command in flight and what the dump node gives back; the worst offset is kept with its
* crossing-to-flag lag. Later passes, once the flag has dropped again, count only as chatter
while j < 2
  let const.k = 0
  while k < 4
    if j < 0.5
      let const.td = 3.5e-9 - offsets[k]
    else
      let const.td = 1e-9 + offsets[k]
    end
    alter @vfb[pulse] = [ 0 $&vddv $&td 40e-12 40e-12 1.21e-9 2.5e-9 ]
    tran 5p 40n 0 10p
    if j < 0.5
      meas tran t_flag when v(max)=0.6 rise=1
      meas tran level find v(vh) at=39n
      let dev = v(vctrl) - level
    else
      meas tran t_flag when v(min)=0.6 rise=1
      meas tran level find v(vl) at=39n
      let dev = level - v(vctrl)
    end
    let const.stop = t_flag + 5e-9
    let const.before = t_flag - 5e-9
    meas tran pk_first max dev from=4n to=$&stop
    meas tran pk_whole max dev from=4n to=40n
    let const.cross = t_flag
    if pk_whole > 0
      meas tran t_cross when dev=0 rise=1
      let const.cross = t_cross
    end
    meas tran at_flag find dev at=$&t_flag
    meas tran dev_before find dev at=$&before
    if pk_first > over[j]
      let const.over[j] = pk_first
      let const.atflag[j] = at_flag
      let const.lags[j] = t_flag - cross
      let const.slews[j] = (at_flag - dev_before)/5e-9
    end
    if pk_whole > chatter[j]
      let const.chatter[j] = pk_whole
    end
    let const.k = k + 1
  end
  let const.j = j + 1
end

let overshoot_hi_mv = over[0]*1e3
let overshoot_lo_mv = over[1]*1e3
let flag_hi_mv = atflag[0]*1e3
let flag_lo_mv = atflag[1]*1e3
let lag_hi_ps = lags[0]*1e12
let lag_lo_ps = lags[1]*1e12
let chatter_hi_mv = chatter[0]*1e3
let chatter_lo_mv = chatter[1]*1e3
let slew_hi_mv_per_ns = slews[0]*1e-6
let slew_lo_mv_per_ns = slews[1]*1e-6
echo "overshoot_hi_mv = $&overshoot_hi_mv"
echo "overshoot_lo_mv = $&overshoot_lo_mv"
echo "flag_hi_mv = $&flag_hi_mv"
echo "flag_lo_mv = $&flag_lo_mv"
echo "lag_hi_ps = $&lag_hi_ps"
echo "lag_lo_ps = $&lag_lo_ps"
echo "chatter_hi_mv = $&chatter_hi_mv"
echo "chatter_lo_mv = $&chatter_lo_mv"
echo "slew_hi_mv_per_ns = $&slew_hi_mv_per_ns"
echo "slew_lo_mv_per_ns = $&slew_lo_mv_per_ns"
.endc
.end
