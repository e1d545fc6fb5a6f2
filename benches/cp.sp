cp testbench
.include header.spice
.include ../spice/refgen.spice
.include ../spice/cp.spice
.include ../spice/lf.spice
.option method=trap

vdd vdd 0 {vdd}
* the pump alone on vddc, so its supply current can be read
vddcp vddc 0 {vdd}

* references, with the other bias outputs sinking from vdd
xref vl vinit vh vref_amp vdd vdd ib_cp vdd vdd vdd vdd vdd vdd 0 refgen
vmib ib_cp ibias 0

* code bits through kit buffers, as from the logic's registers
vc0 c0s 0 dc {vdd}
vc1 c1s 0 dc 0
vc2 c2s 0 dc {vdd}
vc3 c3s 0 dc 0
vc4 c4s 0 dc {vdd}
xbc0 code0 c0s vdd 0 sg13g2_buf_1
xbc1 code1 c1s vdd 0 sg13g2_buf_1
xbc2 code2 c2s vdd 0 sg13g2_buf_1
xbc3 code3 c3s vdd 0 sg13g2_buf_1
xbc4 code4 c4s vdd 0 sg13g2_buf_1

* up, dn and their complements from kit inverters, as at the detector output
vupi upi 0 dc {vdd}
vdni dni 0 dc {vdd}
xiup up upi vdd 0 sg13g2_inv_2
xiupb upb up vdd 0 sg13g2_inv_2
xidn dn dni vdd 0 sg13g2_inv_2
xidnb dnb dn vdd 0 sg13g2_inv_2

* preset from a kit buffer
vpre pres 0 dc 0 pwl(0 0 10n 0 10.05n {vdd})
xbpre preset pres vdd 0 sg13g2_buf_1

xcp up upb dn dnb code0 code1 code2 code3 code4 ibias preset vinit vctrl vddc 0 cp
xlf vctrl 0 lf
* comparator gates and wire on vctrl
xwv vctrl 0 cparasitic c=20f

* vctrl drive: stiff source, 50 ohm rppd and a bench transmission gate that opens with preset
vdrv drv 0 dc {0.24*vdd}
xrdrv drv drvr 0 rppd w=8u l=1u
vrel rels 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.05n 0)
xbrel rel rels vdd 0 sg13g2_buf_1
xirel relb rel vdd 0 sg13g2_inv_1
xtgn drvr rel vctrl 0 sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.4u
xtgp drvr relb vctrl vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.4u

.control
setplot const
let vddv = 0
let fractions = vector(3)
let fractions[0] = 0.08
let fractions[1] = 0.24
let fractions[2] = 0.40
let bits = 0
let k = 0
let j = 0
let level = 0
let target = 0
let isrc = 0
let isnk = 0
let inet = 0
let mm = 0
let ib = 0
let worst = 0
let worsts = vector(3)
let m = 0
let source = vector(3)
let sink = vector(3)
let mismatch = vector(3)
op
let const.vddv = v(vdd)

* static currents into vctrl: up alone, dn alone, both
foreach code 16 27 21
  let const.bits = $code
  let const.k = 0
  while k < 5
    let const.level = vddv*(bits - 2*floor(bits/2))
    alter vc{$&k} dc = $&level
    let const.bits = floor(bits/2)
    let const.k = k + 1
  end
  let const.worst = 0
  let const.j = 0
  while j < 3
    let const.target = fractions[j]*vddv
    alter vdrv dc = $&target
    alter vupi dc = 0
    alter vdni dc = $&vddv
    op
    let const.isrc = i(vdrv)
    let const.ib = -i(vmib)
    alter vupi dc = $&vddv
    alter vdni dc = 0
    op
    let const.isnk = -i(vdrv)
    alter vupi dc = 0
    alter vdni dc = 0
    op
    let const.inet = i(vdrv)
    let const.mm = 100*inet/((isrc+isnk)/2)
    let const.source[j] = isrc
    let const.sink[j] = isnk
    let const.mismatch[j] = mm
    if abs(mm) > abs(worst)
      let const.worst = mm
    end
    let const.j = j + 1
  end
  let const.worsts[m] = worst
  let const.m = m + 1
end
let mismatch_c16_max_pct = worsts[0]
let mismatch_c27_max_pct = worsts[1]
let mismatch_c21_max_pct = worsts[2]
echo "mismatch_c16_max_pct = $&mismatch_c16_max_pct"
echo "mismatch_c27_max_pct = $&mismatch_c27_max_pct"
echo "mismatch_c21_max_pct = $&mismatch_c21_max_pct"

* code 21 in detail
let source_vl_ua = source[0]*1e6
let sink_vl_ua = sink[0]*1e6
let source_vh_ua = source[2]*1e6
let sink_vh_ua = sink[2]*1e6
let unit_ua = source[1]*1e6/21
let ibias_ua = ib*1e6
let unit_offset_pct = 100*(unit_ua/(ibias_ua/4) - 1)
let sink_droop_vl_pct = 100*(1 - sink[0]/sink[1])
let mismatch_vl_pct = mismatch[0]
let mismatch_vinit_pct = mismatch[1]
let mismatch_vh_pct = mismatch[2]
echo "source_vl_ua = $&source_vl_ua"
echo "sink_vl_ua = $&sink_vl_ua"
echo "source_vh_ua = $&source_vh_ua"
echo "sink_vh_ua = $&sink_vh_ua"
echo "sink_droop_vl_pct = $&sink_droop_vl_pct"
echo "mismatch_vl_pct = $&mismatch_vl_pct"
echo "mismatch_vinit_pct = $&mismatch_vinit_pct"
echo "mismatch_vh_pct = $&mismatch_vh_pct"
echo "ibias_ua = $&ibias_ua"
echo "unit_ua = $&unit_ua"
echo "unit_offset_pct = $&unit_offset_pct"

* supply of the pump alone, idle at vinit
let const.target = 0.24*vddv
alter vdrv dc = $&target
alter vupi dc = $&vddv
alter vdni dc = $&vddv
op
let pump_power_uw = -i(vddcp)*vddv*1e6
echo "pump_power_uw = $&pump_power_uw"

* preset from vh, pump idle
let const.target = 0.40*vddv
alter vdrv dc = $&target
alter vupi dc = $&vddv
alter vdni dc = $&vddv
tran 10p 40n
meas tran vinit_ref find v(vinit) at=9.9n
meas tran vctrl_start find v(vctrl) at=9.9n
meas tran t_preset when v(preset)=0.6 rise=1
let gap = abs(v(vctrl) - vinit_ref)
let band = 0.02*vinit_ref
meas tran t_settled when gap=band fall=last
meas tran gap_end find gap at=39.9n
let preset_settle_ns = (t_settled - t_preset)*1e9
let vctrl_start_mv = vctrl_start*1e3
echo "vctrl_start_mv = $&vctrl_start_mv"
echo "preset_settle_ns = $&preset_settle_ns"
if gap_end > band
  echo "preset settling check failed: vctrl still outside 2% of vinit at 40 ns"
end
.endc
.end
