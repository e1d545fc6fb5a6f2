comp testbench: delay, recovery, headroom, offset, power, kickback, input and ramp capacitance
.include header.spice
.include ../spice/comp.spice
.include ../spice/refgen.spice
.include ../spice/saw.spice
.include ../spice/og.spice
.include ../spice/pwdac.spice
.include ../spice/lf.spice
.include ../spice/hitdet.spice
.include ../spice/lockdet.spice
.include ../spice/cp.spice
.option method=trap
* the operating point of all these blocks needs more than the default 100 newton iterations,
* and gmin and source stepping both fail without it
.option itl1=1000 noopiter

* rise comparator load as in the loop: og rise input, fall saw trigger and the top level's wire
* estimate. The saw's bias is tied to vdd and its ramp to vss, because floating nodes there kept
* the operating point from converging at slow_cold; its trigger input is unchanged.
.subckt riseload in vdd vss
xog in 0 0 ogout vdd vss og
xwog ogout vss cparasitic c=10f
xsaw in 0 0 0 0 0 0 0 vdd vss vdd vss saw inputs=1
xwin in vss cparasitic c=10f
.ends

vdd vdd 0 {vdd}
vddrise vddrise 0 {vdd}
vddamp vddamp 0 {vdd}
vddfall vddfall 0 {vdd}
vddhi vddhi 0 {vdd}
vddlo vddlo 0 {vdd}

* references and bias from one refgen; the other instances get copies of its 10 uA unit, made
* from ib_cp by a pmos diode and an nmos diode of the unit's size
xref vl vinit vh vref_amp bsaw1 bsaw2 bcp bri bfall bamp bhi blo vdd 0 refgen
xpref bcp bcp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xpcopy nref bcp vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xnref nref nref 0 0 sg13_lv_nmos w=4u l=4u ng=5 ad=0.736p as=0.736p pd=6.64u ps=6.64u
.subckt sink10 out nref vss
xn out nref vss vss sg13_lv_nmos w=4u l=4u ng=5 ad=0.736p as=0.736p pd=6.64u ps=6.64u
.ends
.subckt sink20 out nref vss
xn out nref vss vss sg13_lv_nmos w=8u l=4u ng=10 ad=1.16p as=1.472p pd=10.9u ps=13.28u
.ends
xsunit bunit nref 0 sink10
xsr1 bsawr1 nref 0 sink10
xsr2 bsawr2 nref 0 sink10
xsb bsawb nref 0 sink10
xsc bsawc nref 0 sink10
xsc1 br1 nref 0 sink20
xsc2 br2 nref 0 sink20
xsc3 br3 nref 0 sink20
xsc4 br4 nref 0 sink20
xscvl bvl nref 0 sink20
xscvi bvi nref 0 sink20
xscvh bvh nref 0 sink20
xscvr bvr nref 0 sink20
xscdc bdc nref 0 sink20
xsc42 bh42 nref 0 sink20
xsc46 bh46 nref 0 sink20

* 0.46, 0.37 and 0.11 vdd, and the recovery thresholds from 0.05 to 0.15 vdd, rppd with
* cmim decoupling
xr46a vdd t46 0 rppd w=1u l=108u
xr46b t46 0 0 rppd w=1u l=92u
xc46 t46 0 cap_cmim w=25u l=25u
xr37a vdd t37 0 rppd w=1u l=126u
xr37b t37 0 0 rppd w=1u l=74u
xc37 t37 0 cap_cmim w=25u l=25u
xr11a vdd t11 0 rppd w=1u l=178u
xr11b t11 0 0 rppd w=1u l=22u
xc11 t11 0 cap_cmim w=25u l=25u
xrt0 vdd tap4 0 rppd w=1u l=170u
xrt4 tap4 tap3 0 rppd w=1u l=6.667u
xrt3 tap3 tap2 0 rppd w=1u l=6.667u
xrt2 tap2 tap1 0 rppd w=1u l=6.667u
xrt1 tap1 0 0 rppd w=1u l=10u
xct1 tap1 0 cap_cmim w=26u l=26u
xct2 tap2 0 cap_cmim w=26u l=26u
xct3 tap3 0 cap_cmim w=26u l=26u
xct4 tap4 0 cap_cmim w=26u l=26u

* vpw at duty code 0, 0.06 vdd
xdac 0 0 0 vpw vdd 0 pwdac

* vctrl: loop filter held at vinit through 1 Mohm, the pump idle in lock
xlf vctrl 0 lf
xrlf vinit vctrl 0 rppd w=0.5u l=2000u

* triggers through kit buffers, 400 MHz for the delay line and 200 MHz for the threshold sweep
vtrig1 trig1s 0 pulse(0 {vdd} 0.5n 40p 40p 1.21n 2.5n)
rtrig1 trig1s trig1r 50
xbtrig1 trig1 trig1r vdd 0 sg13g2_buf_2
vtrig2 trig2s 0 pulse(0 {vdd} 0.5n 40p 40p 2.46n 5n)
rtrig2 trig2s trig2r 50
xbtrig2 trig2 trig2r vdd 0 sg13g2_buf_2

* hold high for the first 0.34 ns, so every ramp and comparator starts low
vhold holds 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0)
rhold holds holdr 50
xbhold hold holdr vdd 0 sg13g2_buf_1

* slope code through kit buffers, 24 for the first run; the control section then sets the
* code that the slope search would end on
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 {vdd}
vc4 c4s 0 {vdd}
xbc0 code0 c0s vdd 0 sg13g2_buf_1
xbc1 code1 c1s vdd 0 sg13g2_buf_1
xbc2 code2 c2s vdd 0 sg13g2_buf_1
xbc3 code3 c3s vdd 0 sg13g2_buf_1
xbc4 code4 c4s vdd 0 sg13g2_buf_1

* delay line at 400 MHz: rise and amp comparators on ramp1, fall comparator on ramp2. The fall saw
* also starts in reset: from a ramp at the top its switching kicks the source gates, whose 1.5 pF
* on a 10 uA diode takes tens of ns to settle, and the ramp runs fast meanwhile.
xsaw1 trig1 hold 0 code0 code1 code2 code3 code4 bsaw1 ramp1 vdd 0 saw
xwr1 ramp1 0 cparasitic c=4f
vsense ramp1 inrise 0
xrise inrise vctrl bri rise vddrise 0 comp
xamp ramp1 vref_amp bamp amp vddamp 0 comp
xsaw2 rise hold 0 code0 code1 code2 code3 code4 bsaw2 ramp2 vdd 0 saw inputs=1
xwr2 ramp2 0 cparasitic c=4f
xfall ramp2 vpw bfall fall vddfall 0 comp
xog rise fall 0 dllout vdd 0 og
xwrise rise 0 cparasitic c=10f
xwfall fall 0 cparasitic c=6f
xwout dllout 0 cparasitic c=10f
xhit amp rise trig1 0 hit miss vdd 0 hitdet
xwamp amp 0 cparasitic c=6f

* unit current of the saw, code 1 with its ramp held at 0.25 vdd
xunit 0 0 0 vdd 0 0 0 0 bunit uramp vdd 0 saw
vunit uramp 0 {0.25*vdd}

* recovery at 400 MHz: thresholds crossed from about 170 to 450 ps after each reset at typical
* and from 220 to 560 ps at slow, two comparators on each ramp as on ramp1
xsawr1 trig1 hold 0 code0 code1 code2 code3 code4 bsawr1 rampr1 vdd 0 saw
xsawr2 trig1 hold 0 code0 code1 code2 code3 code4 bsawr2 rampr2 vdd 0 saw
xwrr1 rampr1 0 cparasitic c=4f
xwrr2 rampr2 0 cparasitic c=4f
xrc1 rampr1 tap1 br1 or1 vdd 0 comp
xrc2 rampr1 tap2 br2 or2 vdd 0 comp
xrc3 rampr2 tap3 br3 or3 vdd 0 comp
xrc4 rampr2 tap4 br4 or4 vdd 0 comp
xlr1 or1 vdd 0 riseload
xlr2 or2 vdd 0 riseload
xlr3 or3 vdd 0 riseload
xlr4 or4 vdd 0 riseload

* threshold sweep at 200 MHz on the same slope, two comparators on each ramp as on ramp1
xsawb trig2 hold 0 code0 code1 code2 code3 code4 bsawb rampb vdd 0 saw
xsawc trig2 hold 0 code0 code1 code2 code3 code4 bsawc rampc vdd 0 saw
xwrb rampb 0 cparasitic c=4f
xwrc rampc 0 cparasitic c=4f
xcvl rampb vl bvl ovl vdd 0 comp
xcvh rampb vh bvh ovh vdd 0 comp
xcvi rampc vinit bvi ovi vdd 0 comp
xcvr rampc vref_amp bvr ovr vdd 0 comp
xlvl ovl vdd 0 riseload
xlvh ovh vdd 0 riseload
xlvi ovi vdd 0 riseload
xhitr ovr 0 trig2 0 hitr missr vdd 0 hitdet
xwovr ovr 0 cparasitic c=6f

* offset instance at vinit: a slow triangle from -20 to +20 mV and back, so the
* comparator delay cancels in the mean of the two switching points
vofs ofsp vinit pwl(0 -20m 1n -20m 4n 20m 7n -20m)
xoff ofsp vinit bdc ooff vdd 0 comp
xloff ooff vdd 0 riseload

* window pair: vwh starts at 0.37 vdd and is pulled up through vh, vwl starts at 0.11 vdd and is
* pulled down through vl, each a loop filter moved through rppd and a switch at about 24 mV/ns,
* the pump's own slope at the searched code; outputs into lockdet and pd as in the loop
xlfh vwh 0 lf
xrlfh t37 vwh 0 rppd w=0.5u l=2000u
xlfl vwl 0 lf
xrlfl t11 vwl 0 rppd w=0.5u l=2000u
xrph vdd ph 0 rppd w=1u l=54u
xpsw vwh upb ph vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xrpl vwl pl 0 rppd w=1u l=6.2u
xnsw pl dn 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
vup ups 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
vdn dns 0 pwl(0 0 1n 0 1.04n {vdd})
xbup upb ups vdd 0 sg13g2_buf_1
xbdn dn dns vdd 0 sg13g2_buf_1
xwinhi vwh vh bhi max vddhi 0 comp
xwinlo vl vwl blo min vddlo 0 comp
xlock 0 0 0 max min 0 0 early late hits maxs mins misss vdd 0 lockdet
xcp 0 vdd 0 vdd max min 0 0 0 0 0 0 0 vdd 0 0 0 vdd 0 cp
xwmax max 0 cparasitic c=10f
xwmin min 0 cparasitic c=10f

* headroom instances, both inputs on one level
xh42 vref_amp vref_amp bh42 oh42 vdd 0 comp
xh46 t46 t46 bh46 oh46 vdd 0 comp
xwh42 oh42 0 cparasitic c=5f
xwh46 oh46 0 cparasitic c=5f

.control
* first run at code 24, which also gives the operating point: the first tail's source-drain
* voltage against the model's saturation voltage with both inputs at vref_amp, and the saw's
* unit current
save all @n.xh42.xmt1.nsg13_lv_pmos[vdss] @n.xh42.xmt1.nsg13_lv_pmos[ids] @n.xh46.xmt1.nsg13_lv_pmos[ids]
tran 20p 4.6n 0 20p
let tail_vsd = (v(vdd)[0] - v(xh42.tail1)[0])*1e3
let tail_knee = @n.xh42.xmt1.nsg13_lv_pmos[vdss][0]*1e3
let headroom_vref = tail_vsd - tail_knee
let tail_ratio = @n.xh46.xmt1.nsg13_lv_pmos[ids][0]/@n.xh42.xmt1.nsg13_lv_pmos[ids][0]
let unit = i(vunit)[0]
let unit_ua = unit*1e6
echo "tail_vsd_mv = $&tail_vsd"
echo "tail_knee_mv = $&tail_knee"
echo "headroom_vref_mv = $&headroom_vref"
echo "tail_current_046_ratio = $&tail_ratio"
echo "saw_unit_ua = $&unit_ua"
set unit_a = "$&unit"

* The slope search ends one code above the largest whose ramp misses, and a ramp gives hit only
* if it reaches vref_amp one amp comparator delay before its reset. The code is the smallest
* that does so, from the first ramp1 cycle at code 24 and the delay at vref_amp on that slope.
let onset = 0.1*v(vdd)[0]
meas tran treset24 when v(xsaw1.reset)=$&onset rise=1 td=2.5n
meas tran peak24 find v(ramp1) at=$&treset24
meas tran vref24 find v(vref_amp) at=$&treset24
let l25 = 0.25*peak24
let l75 = 0.75*peak24
meas tran t25 when v(ramp1)=$&l25 rise=1
meas tran t75 when v(ramp1)=$&l75 rise=1
let s24 = 0.5*peak24/(t75 - t25)
let t0 = t25 - l25/s24
meas tran txa24 when v(rampc)=v(vref_amp) rise=1
let half24 = v(vdd)[0]/2
meas tran toa24 when v(ovr)=$&half24 rise=1
let tamp24 = toa24 - txa24
let code = ceil(24*vref24/(s24*(treset24 - tamp24 - t0)))
if code > 31
  let code = 31
end
let tamp24_ps = tamp24*1e12
echo "amp_delay_code24_ps = $&tamp24_ps"
let supply = v(vdd)[0]
let bit0 = (code - 2*floor(code/2))*supply
let bit1 = (floor(code/2) - 2*floor(code/4))*supply
let bit2 = (floor(code/4) - 2*floor(code/8))*supply
let bit3 = (floor(code/8) - 2*floor(code/16))*supply
let bit4 = (floor(code/16) - 2*floor(code/32))*supply
echo "slope_code = $&code"
set code_v = "$&code"
alter vc0 dc = $&bit0
alter vc1 dc = $&bit1
alter vc2 dc = $&bit2
alter vc3 dc = $&bit3
alter vc4 dc = $&bit4

tran 20p 8n 0 20p
let supply = v(vdd)[0]
let half = supply/2
let code = $code_v

* thresholds on the 200 MHz ramps, first crossing; every comparator starts low
meas tran txvl when v(rampb)=v(vl) rise=1
meas tran tovl when v(ovl)=$&half rise=1
meas tran txvh when v(rampb)=v(vh) rise=1
meas tran tovh when v(ovh)=$&half rise=1
meas tran txvi when v(rampc)=v(vinit) rise=1
meas tran tovi when v(ovi)=$&half rise=1
meas tran txvr when v(rampc)=v(vref_amp) rise=1
meas tran tovr when v(ovr)=$&half rise=1
let delay_vl = (tovl - txvl)*1e12
let delay_vh = (tovh - txvh)*1e12
let delay_vinit = (tovi - txvi)*1e12
let delay_vref = (tovr - txvr)*1e12
echo "delay_vl_ps = $&delay_vl"
echo "delay_vinit_ps = $&delay_vinit"
echo "delay_vh_ps = $&delay_vh"
echo "delay_vref_amp_ps = $&delay_vref"

* rise comparator in the delay line, third 400 MHz cycle, and the slope around that crossing
meas tran txr when v(ramp1)=v(vctrl) rise=3
meas tran tor when v(rise)=$&half rise=1 td=$&txr
let delay_rise_400 = (tor - txr)*1e12
let tlo = txr - 100p
let thi = txr + 100p
meas tran vlo find v(ramp1) at=$&tlo
meas tran vhi find v(ramp1) at=$&thi
let slope = (vhi - vlo)/200p*1e-9
echo "delay_rise_400mhz_ps = $&delay_rise_400"
echo "slope_v_per_ns = $&slope"

* ramp capacitance from the slope between 0.1 and 0.4 vdd in the second cycle and the unit current,
* for ramp1 and for the fall ramp (after its first reset) with its one comparator input
let l10 = 0.1*supply
let l40 = 0.4*supply
meas tran t10 when v(ramp1)=$&l10 rise=2
meas tran t40 when v(ramp1)=$&l40 rise=2
let ramp_cap = code*$unit_a*(t40 - t10)/(0.3*supply)*1e15
let correction = ramp_cap/2100
echo "ramp_capacitance_ff = $&ramp_cap"
echo "correction_per_cycle = $&correction"
let l20 = 0.2*supply
meas tran tfr when v(ramp2)=$&l20 fall=1
meas tran f10 when v(ramp2)=$&l10 rise=1 td=$&tfr
meas tran f40 when v(ramp2)=$&l40 rise=1 td=$&tfr
let fall_cap = code*$unit_a*(f40 - f10)/(0.3*supply)*1e15
echo "fall_ramp_capacitance_ff = $&fall_cap"

* amp comparator and hitdet at the code: hit of the second ramp, sampled after its reset
let thit = 7n
meas tran hitv find v(hit) at=$&thit
let hit_at_code = 0
if hitv > half
  let hit_at_code = 1
end
echo "hit_at_code = $&hit_at_code"

* recovery: each threshold's delay after the second and third resets against its delay on the
* first ramp, which starts from rest. A crossing passes when the output is low at the crossing,
* still low 10 ps before the normal delay and high 10 ps after it. The reset instant is the
* ramp falling through 0.2 vdd.
let l20 = 0.2*supply
let recovery = 9999
foreach k 1 2 3 4
  if $k < 3
    set rampk = rampr1
  else
    set rampk = rampr2
  end
  meas tran treset2 when v($rampk)=$&l20 fall=1
  meas tran treset3 when v($rampk)=$&l20 fall=2
  meas tran tx1 when v($rampk)=v(tap$k) rise=1
  meas tran to1 when v(or$k)=$&half rise=1
  let normal = to1 - tx1
  let pass = 1
  meas tran tx2 when v($rampk)=v(tap$k) rise=1 td=$&treset2
  meas tran tx3 when v($rampk)=v(tap$k) rise=1 td=$&treset3
  foreach tx tx2 tx3
    let ta = $tx
    let tb = $tx + normal - 10p
    let tc = $tx + normal + 10p
    meas tran va find v(or$k) at=$&ta
    meas tran vb find v(or$k) at=$&tb
    meas tran vc find v(or$k) at=$&tc
    if va > half
      let pass = 0
    end
    if vb > half
      let pass = 0
    end
    if vc < half
      let pass = 0
    end
  end
  let after = (tx3 - treset3)*1e12
  let normal_ps = normal*1e12
  echo "recovery_crossing_ps_$k = $&after"
  echo "recovery_normal_delay_ps_$k = $&normal_ps"
  echo "recovery_pass_$k = $&pass"
  if pass > 0
    if after < recovery
      let recovery = after
    end
  end
end
echo "recovery_ps = $&recovery"

* fall comparator at duty code 0: lowest output between each of two resets of ramp2 and its next crossing
let fall_missed = 0
let fall_worst = 0
foreach k 1 2
  meas tran tfa when v(ramp2)=v(vpw) fall=$k
  let kn = $k + 1
  meas tran tna when v(ramp2)=v(vpw) rise=$&kn
  meas tran loa min v(fall) from=$&tfa to=$&tna
  if loa > fall_worst
    let fall_worst = loa
  end
  if loa > half
    let fall_missed = fall_missed + 1
  end
end
echo "fall_code0_missed_of_2 = $&fall_missed"
echo "fall_code0_worst_low_v = $&fall_worst"

* kick into vctrl and charge drawn by the rise input, third ramp1 cycle
meas tran tstart when v(ramp1)=0.02 rise=3
meas tran vcstart find v(vctrl) at=$&tstart
meas tran vccross find v(vctrl) at=$&tor
let kick = (vccross - vcstart)*2.1e-12*1e15
meas tran tend when v(ramp1)=0.38 rise=3
meas tran vrstart find v(ramp1) at=$&tstart
meas tran qin integ i(vsense) from=$&tstart to=$&tend
let cin = qin/(0.38 - vrstart)*1e15
echo "kick_fc = $&kick"
echo "cin_ff = $&cin"

* systematic offset, mean of the two switching points of the triangle
meas tran tup when v(ooff)=$&half rise=1
meas tran tdn when v(ooff)=$&half fall=1
meas tran vup find v(ofsp) at=$&tup
meas tran vdn find v(ofsp) at=$&tdn
meas tran vrefup find v(vinit) at=$&tup
meas tran vrefdn find v(vinit) at=$&tdn
let offset = (vup - vrefup + vdn - vrefdn)/2*1e3
echo "offset_mv = $&offset"

* window pair: vwh up through vh, vwl down through vl
meas tran txhi when v(vwh)=v(vh) rise=1
meas tran tohi when v(max)=$&half rise=1
meas tran txlo when v(vwl)=v(vl) fall=1
meas tran tolo when v(min)=$&half rise=1
let delay_hi = (tohi - txhi)*1e12
let delay_lo = (tolo - txlo)*1e12
let thi1 = txhi - 200p
let thi2 = txhi + 200p
meas tran vhi1 find v(vwh) at=$&thi1
meas tran vhi2 find v(vwh) at=$&thi2
let tlo1 = txlo - 200p
let tlo2 = txlo + 200p
meas tran vlo1 find v(vwl) at=$&tlo1
meas tran vlo2 find v(vwl) at=$&tlo2
let slope_hi = (vhi2 - vhi1)/400p*1e-9
let slope_lo = (vlo1 - vlo2)/400p*1e-9
echo "delay_win_hi_ps = $&delay_hi"
echo "delay_win_lo_ps = $&delay_lo"
echo "window_hi_input_slope_v_per_ns = $&slope_hi"
echo "window_lo_input_slope_v_per_ns = $&slope_lo"

* power: three timing instances over the second and third 400 MHz cycles, the window pair
* with both outputs low (before 1.5 ns) and both high (after 4 ns)
meas tran irise avg i(vddrise) from=3n to=8n
meas tran iamp avg i(vddamp) from=3n to=8n
meas tran ifall avg i(vddfall) from=3n to=8n
meas tran ihilow avg i(vddhi) from=0.2n to=1.5n
meas tran ilolow avg i(vddlo) from=0.2n to=1.5n
meas tran ihihigh avg i(vddhi) from=4n to=8n
meas tran ilohigh avg i(vddlo) from=4n to=8n
let power_rise = -irise*supply*1e6
let power_timing = -(irise + iamp + ifall)*supply*1e6
let power_window = -(ihilow + ilolow)*supply*1e6
let power_window_high = -(ihihigh + ilohigh)*supply*1e6
echo "power_rise_uw = $&power_rise"
echo "power_timing_three_uw = $&power_timing"
echo "power_window_pair_uw = $&power_window"
echo "power_window_pair_high_uw = $&power_window_high"

.endc
.end
