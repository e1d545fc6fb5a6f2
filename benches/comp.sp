comp testbench: delay, recovery, headroom, offset, power, kickback and input capacitance
.include header.spice
.include ../spice/comp.spice
.include ../spice/refgen.spice
.include ../spice/saw.spice
.include ../spice/og.spice
.include ../spice/pwdac.spice
.include ../spice/lf.spice
.include ../spice/hitdet.spice
.include ../spice/lockdet.spice
.include ../spice/pd.spice
.option method=trap
* the operating point of all these blocks needs more than the default 100 newton iterations,
* and gmin and source stepping both fail without it
.option itl1=1000

* rise comparator load as in the loop: og rise input, fall saw trigger and the top level's wire estimate
.subckt riseload in ibias vdd vss
xog in 0 0 ogout vdd vss og
xwog ogout vss cparasitic c=10f
xsaw in 0 0 0 0 0 0 0 ibias sawramp vdd vss saw inputs=1
xwin in vss cparasitic c=10f
.ends

vdd vdd 0 {vdd}
vddrise vddrise 0 {vdd}
vddhi vddhi 0 {vdd}
vddlo vddlo 0 {vdd}
vddup vddup 0 {vdd}

* references and bias, four refgen instances; sinks not needed end in pmos diodes
xrefa vl vinit vh vref_amp bsaw1 bsaw2 bspa1 brise bfall bamp bhi blo vdd 0 refgen
xrefb vlb vinitb vhb vrefb bsawb bsawc b06 b46 b24 b44 bup bspb1 vdd 0 refgen
xrefc vlc vinitc vhc vrefc bsawd bsawe b08 b40 b42 bdc bspc1 bspc2 vdd 0 refgen
xrefd vld vinitd vhd vrefd bh42 bh40 bh44 bspd1 bspd2 bspd3 bspd4 bspd5 vdd 0 refgen
xspa1 bspa1 bspa1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xspb1 bspb1 bspb1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xspc1 bspc1 bspc1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xspc2 bspc2 bspc2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xspd1 bspd1 bspd1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xspd2 bspd2 bspd2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xspd3 bspd3 bspd3 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xspd4 bspd4 bspd4 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xspd5 bspd5 bspd5 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u

* 0.44 and 0.46 vdd, rppd taps with cmim decoupling
xr0 vdd t46 0 rppd w=1u l=108u
xr1 t46 t44 0 rppd w=1u l=4u
xr2 t44 0 0 rppd w=1u l=88u
xc46 t46 0 cap_cmim w=25u l=25u
xc44 t44 0 cap_cmim w=25u l=25u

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

* slope code through kit buffers, 19 to start; the control section then picks the code that
* gives 0.21 V/ns at this corner, as the slope search does in the loop
vc0 c0s 0 {vdd}
vc1 c1s 0 {vdd}
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 {vdd}
xbc0 code0 c0s vdd 0 sg13g2_buf_1
xbc1 code1 c1s vdd 0 sg13g2_buf_1
xbc2 code2 c2s vdd 0 sg13g2_buf_1
xbc3 code3 c3s vdd 0 sg13g2_buf_1
xbc4 code4 c4s vdd 0 sg13g2_buf_1

* delay line at 400 MHz: rise and amp comparators on ramp1, fall comparator on ramp2
xsaw1 trig1 hold 0 code0 code1 code2 code3 code4 bsaw1 ramp1 vdd 0 saw
xwr1 ramp1 0 cparasitic c=4f
vsense ramp1 inrise 0
xrise inrise vctrl brise rise vddrise 0 comp
xamp ramp1 vref_amp bamp amp vdd 0 comp
xsaw2 rise 0 0 code0 code1 code2 code3 code4 bsaw2 ramp2 vdd 0 saw inputs=1
xwr2 ramp2 0 cparasitic c=4f
xfall ramp2 vpw bfall fall vdd 0 comp
xog rise fall 0 dllout vdd 0 og
xwrise rise 0 cparasitic c=10f
xwfall fall 0 cparasitic c=6f
xwout dllout 0 cparasitic c=10f
xhit amp rise trig1 0 hit miss vdd 0 hitdet
xwamp amp 0 cparasitic c=6f

* threshold sweep at 200 MHz, two comparators on each ramp as on ramp1
xsawb trig2 hold 0 code0 code1 code2 code3 code4 bsawb rampb vdd 0 saw
xsawc trig2 hold 0 code0 code1 code2 code3 code4 bsawc rampc vdd 0 saw
xsawd trig2 hold 0 code0 code1 code2 code3 code4 bsawd rampd vdd 0 saw
xsawe trig2 hold 0 code0 code1 code2 code3 code4 bsawe rampe vdd 0 saw
x06 rampb vpw b06 o06 vdd 0 comp
x46 rampb t46 b46 o46 vdd 0 comp
x24 rampc vinit b24 o24 vdd 0 comp
x44 rampc t44 b44 o44 vdd 0 comp
x08 rampd vl b08 o08 vdd 0 comp
x40 rampd vh b40 o40 vdd 0 comp
x42 rampe vref_amp b42 o42 vdd 0 comp
xl06 o06 ld06 vdd 0 riseload
xl46 o46 ld46 vdd 0 riseload
xl24 o24 ld24 vdd 0 riseload
xl44 o44 ld44 vdd 0 riseload
xl08 o08 ld08 vdd 0 riseload
xl40 o40 ld40 vdd 0 riseload
xhit42 o42 0 trig2 0 hit42 miss42 vdd 0 hitdet

* offset instance at vinit: a slow triangle from -20 to +20 mV and back, so the
* comparator delay cancels in the mean of the two switching points
vofs ofsp vinit pwl(0 -20m 1n -20m 5.8n 20m 10.6n -20m)
xoff ofsp vinit bdc ooff vdd 0 comp
xloff ooff ldoff vdd 0 riseload

* window pair on vctrl at 2 uA, into lockdet and pd as in the loop, and a third one held high
* into a kit flop like lockdet's synchroniser input
xwinhi vctrl vh bhi max vddhi 0 comp
xwinlo vl vctrl blo min vddlo 0 comp
xwinup t44 vh bup up vddup 0 comp
xlock 0 0 0 max min 0 0 early late hits maxs mins misss vdd 0 lockdet
xpd 0 0 0 max min pdup pdupb pddn pddnb vdd 0 pd
xfup upq 0 up vdd vdd 0 sg13g2_dfrbpq_1
xwmax max 0 cparasitic c=10f
xwmin min 0 cparasitic c=10f

* headroom instances, both inputs on one level
xh42 vrefd vrefd bh42 oh42 vdd 0 comp
xh40 vhd vhd bh40 oh40 vdd 0 comp
xh44 t44 t44 bh44 oh44 vdd 0 comp
xwh42 oh42 0 cparasitic c=5f
xwh40 oh40 0 cparasitic c=5f
xwh44 oh44 0 cparasitic c=5f

.control
op
* tail source-drain voltage less the model's saturation voltage
let headroom_vref = (v(vdd) - v(xh42.tail1) - @n.xh42.xmt1.nsg13_lv_pmos[vdss])*1e3
let headroom_vh = (v(vdd) - v(xh40.tail1) - @n.xh40.xmt1.nsg13_lv_pmos[vdss])*1e3
let headroom_cm44 = (v(vdd) - v(xh44.tail1) - @n.xh44.xmt1.nsg13_lv_pmos[vdss])*1e3
let tail_ratio = @n.xh44.xmt1.nsg13_lv_pmos[ids]/@n.xoff.xmt1.nsg13_lv_pmos[ids]
echo "headroom_vref_mv = $&headroom_vref"
echo "headroom_vh_mv = $&headroom_vh"
echo "headroom_cm44_mv = $&headroom_cm44"
echo "tail_current_cm44_ratio = $&tail_ratio"

* slope of the first ramp at code 19, then the code for 0.21 V/ns
tran 4p 3.2n 0 4p
meas tran ta when v(ramp1)=0.15 rise=1
meas tran tb when v(ramp1)=0.3 rise=1
let code = floor(19*0.21/(0.15/(tb - ta)*1e-9) + 0.5)
let supply = v(vdd)[0]
let bit0 = (code - 2*floor(code/2))*supply
let bit1 = (floor(code/2) - 2*floor(code/4))*supply
let bit2 = (floor(code/4) - 2*floor(code/8))*supply
let bit3 = (floor(code/8) - 2*floor(code/16))*supply
let bit4 = (floor(code/16) - 2*floor(code/32))*supply
echo "slope_code = $&code"
alter vc0 dc = $&bit0
alter vc1 dc = $&bit1
alter vc2 dc = $&bit2
alter vc3 dc = $&bit3
alter vc4 dc = $&bit4

tran 4p 11.6n 0 4p
let supply = v(vdd)[0]
let half = supply/2

* first crossing of each 200 MHz ramp, the comparators start low
meas tran tx06 when v(rampb)=v(vpw) rise=1
meas tran to06 when v(o06)=$&half rise=1
meas tran tx46 when v(rampb)=v(t46) rise=1
meas tran to46 when v(o46)=$&half rise=1
meas tran tx24 when v(rampc)=v(vinit) rise=1
meas tran to24 when v(o24)=$&half rise=1
meas tran tx44 when v(rampc)=v(t44) rise=1
meas tran to44 when v(o44)=$&half rise=1
meas tran tx08 when v(rampd)=v(vl) rise=1
meas tran to08 when v(o08)=$&half rise=1
meas tran tx40 when v(rampd)=v(vh) rise=1
meas tran to40 when v(o40)=$&half rise=1
meas tran tx42 when v(rampe)=v(vref_amp) rise=1
meas tran to42 when v(o42)=$&half rise=1
let delay_06 = (to06 - tx06)*1e12
let delay_08 = (to08 - tx08)*1e12
let delay_24 = (to24 - tx24)*1e12
let delay_40 = (to40 - tx40)*1e12
let delay_42 = (to42 - tx42)*1e12
let delay_44 = (to44 - tx44)*1e12
let delay_46 = (to46 - tx46)*1e12

* recovery after the first reset: ramp falling through the threshold to the output at vdd/2,
* and the lowest output before the next crossing; 9999 ps means the output never fell
meas tran tf06 when v(rampb)=v(vpw) fall=1
meas tran tn06 when v(rampb)=v(vpw) rise=2
meas tran lo06 min v(o06) from=$&tf06 to=$&tn06
meas tran tf24 when v(rampc)=v(vinit) fall=1
meas tran tn24 when v(rampc)=v(vinit) rise=2
meas tran lo24 min v(o24) from=$&tf24 to=$&tn24
meas tran tf46 when v(rampb)=v(t46) fall=1
meas tran tn46 when v(rampb)=v(t46) rise=2
meas tran lo46 min v(o46) from=$&tf46 to=$&tn46
let recovery_06 = 9999
let recovery_24 = 9999
let recovery_46 = 9999
if lo06 < half
  meas tran tr06 when v(o06)=$&half fall=1 td=$&tf06
  let recovery_06 = (tr06 - tf06)*1e12
end
if lo24 < half
  meas tran tr24 when v(o24)=$&half fall=1 td=$&tf24
  let recovery_24 = (tr24 - tf24)*1e12
end
if lo46 < half
  meas tran tr46 when v(o46)=$&half fall=1 td=$&tf46
  let recovery_46 = (tr46 - tf46)*1e12
end

* delay line at 400 MHz: rise comparator in its third cycle, slope around that crossing
meas tran txr when v(ramp1)=v(vctrl) rise=3
meas tran tor when v(rise)=$&half rise=1 td=$&txr
let delay_vinit_400 = (tor - txr)*1e12
let tlo = txr - 100p
let thi = txr + 100p
meas tran vlo find v(ramp1) at=$&tlo
meas tran vhi find v(ramp1) at=$&thi
let slope = (vhi - vlo)/200p*1e-9

* fall comparator at duty code 0: lowest output between each reset of ramp2 and its next crossing
let fall_missed = 0
let fall_worst = 0
foreach k 1 2 3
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

* kick into vctrl and charge drawn by the rise input, third ramp1 cycle
meas tran tstart when v(ramp1)=0.02 rise=3
meas tran vcstart find v(vctrl) at=$&tstart
meas tran vccross find v(vctrl) at=$&tor
let kick = (vccross - vcstart)*2.1e-12*1e15
meas tran tend when v(ramp1)=0.38 rise=3
meas tran vrstart find v(ramp1) at=$&tstart
meas tran qin integ i(vsense) from=$&tstart to=$&tend
let cin = qin/(0.38 - vrstart)*1e15

* systematic offset, mean of the two switching points of the triangle
meas tran tup when v(ooff)=$&half rise=1
meas tran tdn when v(ooff)=$&half fall=1
meas tran vup find v(ofsp) at=$&tup
meas tran vdn find v(ofsp) at=$&tdn
meas tran vrefup find v(vinit) at=$&tup
meas tran vrefdn find v(vinit) at=$&tdn
let offset = (vup - vrefup + vdn - vrefdn)/2*1e3

* power of the rise instance over the last four 400 MHz cycles, window instances in both states
meas tran irise avg i(vddrise) from=1.6n to=11.6n
meas tran ihi avg i(vddhi) from=1.6n to=11.6n
meas tran ilo avg i(vddlo) from=1.6n to=11.6n
meas tran iup avg i(vddup) from=1.6n to=11.6n
let power = -irise*supply*1e6
let power_hi = -ihi*supply*1e6
let power_lo = -ilo*supply*1e6
let power_up = -iup*supply*1e6
let power_win_low = power_hi
if power_lo > power_win_low
  let power_win_low = power_lo
end
let power_win = power_win_low
if power_up > power_win
  let power_win = power_up
end
meas tran whi find v(max) at=11.5n
meas tran wlo find v(min) at=11.5n
meas tran wup find v(up) at=11.5n

echo "delay_06_ps = $&delay_06"
echo "delay_08_ps = $&delay_08"
echo "delay_24_ps = $&delay_24"
echo "delay_40_ps = $&delay_40"
echo "delay_42_ps = $&delay_42"
echo "delay_44_ps = $&delay_44"
echo "delay_46_ps = $&delay_46"
echo "delay_vinit_400mhz_ps = $&delay_vinit_400"
echo "recovery_06_ps = $&recovery_06"
echo "recovery_24_ps = $&recovery_24"
echo "recovery_46_ps = $&recovery_46"
echo "fall_code0_missed_of_3 = $&fall_missed"
echo "fall_code0_worst_low_v = $&fall_worst"
echo "slope_v_per_ns = $&slope"
echo "power_uw = $&power"
echo "power_win_uw = $&power_win"
echo "power_win_low_state_uw = $&power_win_low"
echo "kick_fc = $&kick"
echo "cin_ff = $&cin"
echo "offset_mv = $&offset"
echo "win_hi_out_v = $&whi"
echo "win_lo_out_v = $&wlo"
echo "win_high_state_out_v = $&wup"

.endc
.end
