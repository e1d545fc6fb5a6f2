pd testbench
.include header.spice
.include ../spice/ckbuf.spice
.include ../spice/refgen.spice
.include ../spice/pd.spice
.include ../spice/cp.spice
.include ../spice/lf.spice
.option method=trap

vdd vdd 0 {vdd}

* clocks: 400 MHz, 40 ps edges behind 50 ohm, through the matched input buffers
vref refs 0 dc 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
vfb fbs 0 dc 0 pulse(0 {vdd} 1n 40p 40p 1.21n 2.5n)
rref refs refr 50
rfb fbs fbr 50
xbref refr ck_ref vdd 0 ckbuf
xbfb fbr ck_fb vdd 0 ckbuf
xwref ck_ref 0 cparasitic c=12f
xwfb ck_fb 0 cparasitic c=12f

* en from a logic register
ven ens 0 dc 0 pwl(0 0 5n 0 5.05n {vdd})
xben en ens vdd 0 sg13g2_buf_1

xpd ck_ref ck_fb en up upb dn dnb vdd 0 pd
xwup up 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f

* pump at code 22 with its references, preset to vinit until 4 ns
vc1 c1 0 dc {vdd}
xtie0 code0 0 vdd 0 sg13g2_buf_1
xtie1 code1 c1 vdd 0 sg13g2_buf_1
xtie2 code2 c1 vdd 0 sg13g2_buf_1
xtie3 code3 0 vdd 0 sg13g2_buf_1
xtie4 code4 c1 vdd 0 sg13g2_buf_1
vpre pres 0 dc {vdd} pwl(0 {vdd} 4n {vdd} 4.05n 0)
xbpre preset pres vdd 0 sg13g2_buf_1
xref vl vinit vh vref_amp vdd vdd ibias vdd vdd vdd vdd vdd vdd 0 refgen
xcp up upb dn dnb 0 0 0 0 code0 code1 code2 code3 code4 ibias preset vinit vctrl vdd 0 cp
xlf vctrl 0 lf
xwv vctrl 0 cparasitic c=20f

.control
setplot const
let upw_m1200_ps = 0
let dnw_m1200_ps = 0
let upw_m200_ps = 0
let dnw_m200_ps = 0
let upw_p200_ps = 0
let dnw_p200_ps = 0
let upw_p1200_ps = 0
let dnw_p1200_ps = 0
let reset_ps = 0
let reset_dn_ps = 0
let deadzone_ps = 0
let static_offset_ps = 0
let first_dn_ps = 0
let first_up_ps = 0
let first_net_ps = 0
let vddv = 0
let td = 0
let width = 0
let upw = 0
let dnw = 0
let net = 0
let offset = 0
let n = 13
let offsets = vector(13)
let offsets[0] = -1200
let offsets[1] = -600
let offsets[2] = -200
let offsets[3] = -20
let offsets[4] = -10
let offsets[5] = -5
let offsets[6] = 0
let offsets[7] = 5
let offsets[8] = 10
let offsets[9] = 20
let offsets[10] = 200
let offsets[11] = 600
let offsets[12] = 1200
let ups = vector(13)
let dns = vector(13)
let nets = vector(13)
let idle = 0
let k = 0
op
let const.vddv = v(vdd)
let const.width = 1.25e-9 - 40e-12

* offset sweep: widths in the period around the ref edge at 11 ns, drift over the next 6 periods
while k < n
  let const.td = 1e-9 + offsets[k]*1e-12
  if td < 0
    let const.td = td + 2.5e-9
  end
  alter @vfb[pulse] = [ 0 $&vddv $&td 40e-12 40e-12 $&width 2.5e-9 ]
  tran 10p 27.5n
  meas tran up_area integ v(up) from=9.75n to=12.25n
  meas tran dn_area integ v(dn) from=9.75n to=12.25n
  meas tran idle_up integ v(up) from=1n to=5n
  meas tran idle_dn integ v(dn) from=1n to=5n
  meas tran v_start find v(vctrl) at=12.25n
  meas tran v_end find v(vctrl) at=27.25n
  let const.ups[k] = up_area/vddv*1e12
  let const.dns[k] = dn_area/vddv*1e12
  let const.nets[k] = (v_end - v_start)/6*1e3
  if (idle_up + idle_dn)/vddv*1e12 > idle
    let const.idle = (idle_up + idle_dn)/vddv*1e12
  end
  let const.offset = offsets[k]
  let const.upw = ups[k]
  let const.dnw = dns[k]
  let const.net = nets[k]
  echo "offset_ps $&offset up_ps $&upw dn_ps $&dnw vctrl_mv_per_cycle $&net"
  let const.k = k + 1
end

let const.upw_m1200_ps = ups[0]
let const.dnw_m1200_ps = dns[0]
let const.upw_m200_ps = ups[2]
let const.dnw_m200_ps = dns[2]
let const.upw_p200_ps = ups[10]
let const.dnw_p200_ps = dns[10]
let const.upw_p1200_ps = ups[12]
let const.dnw_p1200_ps = dns[12]
let const.reset_ps = ups[6]
let const.reset_dn_ps = dns[6]

* dead zone: smallest tested offset from which every larger one moves vctrl the right way
* relative to the drift at zero offset
let const.deadzone_ps = 1200
let const.k = 2
while k < 6
  if nets[k] > nets[6] & nets[12 - k] < nets[6]
    let const.deadzone_ps = abs(offsets[k])
  else
    break
  end
  let const.k = k + 1
end

* offset of zero net charge per period, interpolated
let const.static_offset_ps = 1e6
let const.k = 2
while k < 10
  if nets[k] >= 0 & nets[k + 1] < 0
    let const.static_offset_ps = offsets[k] + (offsets[k + 1] - offsets[k])*nets[k]/(nets[k] - nets[k + 1])
  end
  let const.k = k + 1
end
if static_offset_ps > 1e5
  echo "static offset search failed: no sign change between -200 and 200 ps"
end

* arming: fb lags 350 ps and en rises 300 ps after a ref edge, between the two edges
let const.td = 1.35e-9
alter @vfb[pulse] = [ 0 $&vddv $&td 40e-12 40e-12 $&width 2.5e-9 ]
alter @ven[pwl] = [ 0 0 6.3e-9 0 6.35e-9 $&vddv ]
tran 10p 14n
meas tran t_dn_on when v(dn)=0.6 rise=1 from=6.3n
meas tran t_dn_off when v(dn)=0.6 fall=1 from=6.3n
meas tran t_up_on when v(up)=0.6 rise=1 from=6.3n
meas tran t_up_off when v(up)=0.6 fall=1 from=6.3n
let const.first_dn_ps = (t_dn_off - t_dn_on)*1e12
let const.first_up_ps = (t_up_off - t_up_on)*1e12
let const.first_net_ps = first_dn_ps - first_up_ps
if t_up_on < t_dn_on
  echo "arming check failed: the first pulse after arming is an up"
end

* figures, printed last so that no simulator message lands inside one
echo "upw_m1200_ps = $&upw_m1200_ps"
echo "dnw_m1200_ps = $&dnw_m1200_ps"
echo "upw_m200_ps = $&upw_m200_ps"
echo "dnw_m200_ps = $&dnw_m200_ps"
echo "upw_p200_ps = $&upw_p200_ps"
echo "dnw_p200_ps = $&dnw_p200_ps"
echo "upw_p1200_ps = $&upw_p1200_ps"
echo "dnw_p1200_ps = $&dnw_p1200_ps"
echo "reset_ps = $&reset_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "deadzone_ps = $&deadzone_ps"
echo "static_offset_ps = $&static_offset_ps"
echo "first_dn_ps = $&first_dn_ps"
echo "first_up_ps = $&first_up_ps"
echo "first_net_ps = $&first_net_ps"
echo "disarmed_pulse_ps = $&idle"
.endc
.end
