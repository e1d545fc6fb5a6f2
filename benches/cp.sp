cp testbench
.include header.spice
.include ../spice/refgen.spice
.include ../spice/cp.spice
.include ../spice/lf.spice
.include ../spice/comp.spice
.option method=trap
* the operating points converge without gmin stepping
.option itl1=1000

vdd vdd 0 {vdd}
* the pump alone on vddc, so its supply current can be read
vddcp vddc 0 {vdd}

* references, with the unused bias outputs sinking from vdd
xref vl vinit vh vref_amp vdd vdd ib_cp ib_rise vdd vdd ib_hi ib_lo vdd 0 refgen
vmib ib_cp ibias 0

* code 22, band and window flags through kit buffers, as from registers and comparators
vc0 c0s 0 dc 0
vc1 c1s 0 dc {vdd}
vc2 c2s 0 dc {vdd}
vc3 c3s 0 dc 0
vc4 c4s 0 dc {vdd}
vband bands 0 dc 0
xbc0 code0 c0s vdd 0 sg13g2_buf_1
xbc1 code1 c1s vdd 0 sg13g2_buf_1
xbc2 code2 c2s vdd 0 sg13g2_buf_1
xbc3 code3 c3s vdd 0 sg13g2_buf_1
xbc4 code4 c4s vdd 0 sg13g2_buf_1
xbband band bands vdd 0 sg13g2_buf_1
vmax maxs 0 dc 0 pulse(0 0 0 40p 40p 1u 2u)
vmin mins 0 dc 0 pulse(0 0 0 40p 40p 1u 2u)
vmiss misss 0 dc 0 pulse(0 0 0 40p 40p 1u 2u)
xbmax max maxs vdd 0 sg13g2_buf_1
xbmin min mins vdd 0 sg13g2_buf_1
xbmiss miss misss vdd 0 sg13g2_buf_1
xwmax max 0 cparasitic c=10f
xwmin min 0 cparasitic c=10f

* up and dn with their complements, each from its own source through a kit inv_4, so the
* pump sees a detector with exactly complementary outputs
vupa upa 0 dc 0 pulse(0 0 2n 40p 40p 1n 1u)
vupn upn 0 dc {vdd} pulse({vdd} {vdd} 2n 40p 40p 1n 1u)
vdna dna 0 dc 0 pulse(0 0 2n 40p 40p 1n 1u)
vdnn dnn 0 dc {vdd} pulse({vdd} {vdd} 2n 40p 40p 1n 1u)
xiup up upn vdd 0 sg13g2_inv_4
xiupb upb upa vdd 0 sg13g2_inv_4
xidn dn dnn vdd 0 sg13g2_inv_4
xidnb dnb dna vdd 0 sg13g2_inv_4
xwup up 0 cparasitic c=5f
xwupb upb 0 cparasitic c=5f
xwdn dn 0 cparasitic c=5f
xwdnb dnb 0 cparasitic c=5f

* preset from a kit buffer, released at 1 ns in the pulse runs
vpre pres 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xbpre preset pres vdd 0 sg13g2_buf_1

* the pump output through a current probe onto vctrl, loaded as in the loop: the filter,
* the rise comparator (ramp held low), the two window comparators and the wire
xcp up upb dn dnb max min miss band code0 code1 code2 code3 code4 ibias preset vinit vcp vddc
+ 0 cp
vmcp vcp vctrl 0
xlf vctrl 0 lf
xwv vctrl 0 cparasitic c=12f
vramp ramp 0 dc 0
xrise ramp vctrl ib_rise orise vdd 0 comp
xwinhi vctrl vh ib_hi whi vdd 0 comp
xwinlo vl vctrl ib_lo wlo vdd 0 comp

* vctrl drive for the operating points: stiff source, 50 ohm rppd and a bench transmission
* gate, open in the transients
vdrv drv 0 dc {0.24*vdd}
xrdrv drv drvr 0 rppd w=8u l=1u
vrel rels 0 dc {vdd} pwl(0 0 1 0)
xbrel rel rels vdd 0 sg13g2_buf_1
xirel relb rel vdd 0 sg13g2_inv_1
xtgn drvr rel vctrl 0 sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.4u
xtgp drvr relb vctrl vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.4u

* the corner's mim scale, for the ramp capacitance in the loop-gain estimate
.csparam mimscale={cap_carea/1.5e-15}

.control
* vectors that outlive an analysis are made here, in the const plot
setplot const
let mismatch_c16_max_pct = 0
let mismatch_c27_max_pct = 0
let mismatch_c22_max_pct = 0
let source_vl_ua = 0
let sink_vl_ua = 0
let source_vinit_ua = 0
let sink_vinit_ua = 0
let source_vh_ua = 0
let sink_vh_ua = 0
let vctrl_vl_mv = 0
let vctrl_vh_mv = 0
let sink_droop_vl_pct = 0
let sink_droop_vh_pct = 0
let mismatch_vl_pct = 0
let mismatch_vinit_pct = 0
let mismatch_vh_pct = 0
let ibias_ua = 0
let unit_ua = 0
let unit_offset_pct = 0
let source_band1_ua = 0
let sink_band1_ua = 0
let band_ratio = 0
let pump_power_uw = 0
let pump_power_band1_uw = 0
let preset_settle_ns = 0
let w_up_50_ps = 0
let q_up_50_fc = 0
let q_up_50_ratio = 0
let w_up_100_ps = 0
let q_up_100_fc = 0
let q_up_100_ratio = 0
let w_up_200_ps = 0
let q_up_200_fc = 0
let q_up_200_ratio = 0
let w_up_300_ps = 0
let q_up_300_fc = 0
let q_up_300_ratio = 0
let q_up_slope_ratio = 0
let w_dn_50_ps = 0
let q_dn_50_fc = 0
let q_dn_50_ratio = 0
let w_dn_100_ps = 0
let q_dn_100_fc = 0
let q_dn_100_ratio = 0
let w_dn_200_ps = 0
let q_dn_200_fc = 0
let q_dn_200_ratio = 0
let w_dn_300_ps = 0
let q_dn_300_fc = 0
let q_dn_300_ratio = 0
let q_dn_slope_ratio = 0
let g_up = 0
let g_dn = 0
let g_est = 0
let g_band1_up = 0
let g_band1_dn = 0
let g_band1 = 0
let g_band_ratio = 0
let q_up_max_fc = 0
let q_miss_fc = 0
let q_dn_min_fc = 0
let stop_delay_ps = 0
let vddv = 0
let lo = 0
let hi = 0
let stepv = 0
let bits = 0
let k = 0
let j = 0
let m = 0
let level = 0
let ib = 0
let worst = 0
let worsts = vector(3)
let isrc = vector(3)
let isnk = vector(3)
let inet = vector(3)
let vset = vector(3)
let mismatch = vector(3)
let source = vector(3)
let sink = vector(3)
let srcband1 = 0
let snkband1 = 0
let powerband1 = 0
let powerband0 = 0
let settle = 0
let t0 = 2e-9
let period = 2.5e-9
let reset_w = 190e-12
let tend = 0
let tstop = 0
let wflat = 0
let wlong = 0
let qbase = 0
let widths = vector(4)
let widths[0] = 50e-12
let widths[1] = 100e-12
let widths[2] = 200e-12
let widths[3] = 300e-12
let qup = vector(4)
let qdn = vector(4)
let wup = vector(4)
let wdn = vector(4)
let ext = vector(3)
let ext[1] = 100e-12
let ext[2] = -100e-12
let slopes = vector(3)
let wnet = vector(3)
let gains = vector(4)
let unitcur = 0
let ta = 0
let tb = 0
let qmax = 0
let qmiss = 0
let qmin = 0
let stopdelay = 0
let cl = 250e-15*mimscale
op
let const.vddv = v(vdd)
let const.lo = 0.08*vddv
let const.hi = 0.40*vddv
let const.stepv = 0.16*vddv

* static currents into vctrl at vl, vinit and vh: up alone, dn alone, both
foreach code 16 27 22
  let const.bits = $code
  let const.k = 0
  while k < 5
    let const.level = vddv*(bits - 2*floor(bits/2))
    alter vc{$&k} dc = $&level
    let const.bits = floor(bits/2)
    let const.k = k + 1
  end
  alter vupa dc = $&vddv
  alter vupn dc = 0
  dc vdrv $&lo $&hi $&stepv
  let const.isrc = i(vdrv)
  let const.vset = v(vctrl)
  let const.ib = -i(vmib)[1]
  alter vupa dc = 0
  alter vupn dc = $&vddv
  alter vdna dc = $&vddv
  alter vdnn dc = 0
  dc vdrv $&lo $&hi $&stepv
  let const.isnk = -i(vdrv)
  alter vupa dc = $&vddv
  alter vupn dc = 0
  dc vdrv $&lo $&hi $&stepv
  let const.inet = i(vdrv)
  alter vupa dc = 0
  alter vupn dc = $&vddv
  alter vdna dc = 0
  alter vdnn dc = $&vddv
  let const.mismatch = 200*inet/(isrc + isnk)
  let const.worst = 0
  let const.j = 0
  while j < 3
    if abs(mismatch[j]) > abs(worst)
      let const.worst = mismatch[j]
    end
    let const.j = j + 1
  end
  let const.worsts[m] = worst
  let const.m = m + 1
end
let const.source = isrc
let const.sink = isnk
let const.mismatch_c16_max_pct = worsts[0]
let const.mismatch_c27_max_pct = worsts[1]
let const.mismatch_c22_max_pct = worsts[2]
let const.source_vl_ua = source[0]*1e6
let const.sink_vl_ua = sink[0]*1e6
let const.source_vinit_ua = source[1]*1e6
let const.sink_vinit_ua = sink[1]*1e6
let const.source_vh_ua = source[2]*1e6
let const.sink_vh_ua = sink[2]*1e6
let const.vctrl_vl_mv = vset[0]*1e3
let const.vctrl_vh_mv = vset[2]*1e3
let const.ibias_ua = ib*1e6
let const.unit_ua = source[1]*1e6/22
let const.unit_offset_pct = 100*(unit_ua/(ibias_ua/4.5) - 1)
let const.sink_droop_vl_pct = 100*(1 - sink[0]/sink[1])
let const.sink_droop_vh_pct = 100*(1 - sink[2]/sink[1])
let const.mismatch_vl_pct = mismatch[0]
let const.mismatch_vinit_pct = mismatch[1]
let const.mismatch_vh_pct = mismatch[2]
if abs(sink_droop_vl_pct) > 5
  echo "sink check failed: the sink at vl is more than 5% off its current at vinit"
end

* low band at code 22 and vinit, and the pump's supply idle in both bands
let const.level = vset[1]
alter vdrv dc = $&level
op
let const.powerband0 = -i(vddcp)*vddv
alter vband dc = $&vddv
op
let const.powerband1 = -i(vddcp)*vddv
alter vupa dc = $&vddv
alter vupn dc = 0
op
let const.srcband1 = i(vdrv)
alter vupa dc = 0
alter vupn dc = $&vddv
alter vdna dc = $&vddv
alter vdnn dc = 0
op
let const.snkband1 = -i(vdrv)
alter vdna dc = 0
alter vdnn dc = $&vddv
alter vband dc = 0
let const.source_band1_ua = srcband1*1e6
let const.sink_band1_ua = snkband1*1e6
let const.band_ratio = source[1]/srcband1
let const.pump_power_uw = powerband0*1e6
let const.pump_power_band1_uw = powerband1*1e6
if abs(band_ratio - 2) > 0.1
  echo "band check failed: the low band does not halve the pump current"
end

* preset from vh, pump idle
alter vdrv dc = $&hi
alter @vrel[pwl] = [ 0 $&vddv 10e-9 $&vddv 10.05e-9 0 ]
alter @vpre[pwl] = [ 0 0 10e-9 0 10.05e-9 $&vddv ]
tran 10p 40n
meas tran vinit_ref find v(vinit) at=9.9n
meas tran t_preset when v(preset)=0.6 rise=1
let gap = abs(v(vctrl) - vinit_ref)
let gapband = 0.02*vinit_ref
meas tran t_settled when gap=gapband fall=last
meas tran gap_end find gap at=39.9n
let const.settle = t_settled - t_preset
if gap_end > gapband
  echo "preset settling check failed: vctrl still outside 2% of vinit at 40 ns"
end
let const.preset_settle_ns = settle*1e9

* pulse runs: vctrl preset at vinit until 1 ns, the bench drive open throughout
alter @vrel[pwl] = [ 0 0 1 0 ]
alter @vpre[pwl] = [ 0 $&vddv 1e-9 $&vddv 1.05e-9 0 ]

* idle: the charge that the preset release and leakage leave in the window
tran 5p 6n 0 5p
meas tran q_idle integ i(vmcp) from=1.6n to=6n
let const.qbase = q_idle

* lone pulses of up, then of dn: charge out of the pump's port over the pulse and the
* following 1.6 ns, against the dc current times the width of the command at the pump
let const.k = 0
while k < 8
  let const.wflat = widths[k - 4*floor(k/4)] - 40e-12
  if k < 4
    alter @vupa[pulse] = [ 0 $&vddv $&t0 40e-12 40e-12 $&wflat 1e-6 ]
    alter @vupn[pulse] = [ $&vddv 0 $&t0 40e-12 40e-12 $&wflat 1e-6 ]
  else
    alter @vupa[pulse] = [ 0 0 $&t0 40e-12 40e-12 1e-9 1e-6 ]
    alter @vupn[pulse] = [ $&vddv $&vddv $&t0 40e-12 40e-12 1e-9 1e-6 ]
    alter @vdna[pulse] = [ 0 $&vddv $&t0 40e-12 40e-12 $&wflat 1e-6 ]
    alter @vdnn[pulse] = [ $&vddv 0 $&t0 40e-12 40e-12 $&wflat 1e-6 ]
  end
  tran 5p 6n 0 5p
  meas tran q_pulse integ i(vmcp) from=1.6n to=6n
  meas tran up_area integ v(up) from=1.6n to=6n
  meas tran dn_area integ v(dn) from=1.6n to=6n
  if k < 4
    let const.qup[k] = q_pulse - qbase
    let const.wup[k] = up_area/vddv
  else
    let const.qdn[k - 4] = qbase - q_pulse
    let const.wdn[k - 4] = dn_area/vddv
  end
  let const.k = k + 1
end
alter @vdna[pulse] = [ 0 0 $&t0 40e-12 40e-12 1e-9 1e-6 ]
alter @vdnn[pulse] = [ $&vddv $&vddv $&t0 40e-12 40e-12 1e-9 1e-6 ]
let const.q_up_50_fc = qup[0]*1e15
let const.q_up_100_fc = qup[1]*1e15
let const.q_up_200_fc = qup[2]*1e15
let const.q_up_300_fc = qup[3]*1e15
let const.q_dn_50_fc = qdn[0]*1e15
let const.q_dn_100_fc = qdn[1]*1e15
let const.q_dn_200_fc = qdn[2]*1e15
let const.q_dn_300_fc = qdn[3]*1e15
let const.w_up_50_ps = wup[0]*1e12
let const.w_up_100_ps = wup[1]*1e12
let const.w_up_200_ps = wup[2]*1e12
let const.w_up_300_ps = wup[3]*1e12
let const.w_dn_50_ps = wdn[0]*1e12
let const.w_dn_100_ps = wdn[1]*1e12
let const.w_dn_200_ps = wdn[2]*1e12
let const.w_dn_300_ps = wdn[3]*1e12
let ratio_up = qup/(source[1]*wup)
let ratio_dn = qdn/(sink[1]*wdn)
let const.q_up_50_ratio = ratio_up[0]
let const.q_up_100_ratio = ratio_up[1]
let const.q_up_200_ratio = ratio_up[2]
let const.q_up_300_ratio = ratio_up[3]
let const.q_dn_50_ratio = ratio_dn[0]
let const.q_dn_100_ratio = ratio_dn[1]
let const.q_dn_200_ratio = ratio_dn[2]
let const.q_dn_300_ratio = ratio_dn[3]
let const.q_up_slope_ratio = (qup[3] - qup[1])/(source[1]*(wup[3] - wup[1]))
let const.q_dn_slope_ratio = (qdn[3] - qdn[1])/(sink[1]*(wdn[3] - wdn[1]))

* loop gain. Every cycle carries the reset overlap on both commands, and the second and third
* runs add 100 ps of up or of dn. vctrl's slope over cycles 5 to 8, against the first run's,
* is the correction, taken on every capacitance on vctrl once the dump node has caught up:
* g = c_l*dv/(dw*i_ramp), with c_l 250 fF scaled by the corner's mim and i_ramp 22 units
* of ibias/4.5 (ibias/9 in the low band, run at 3.5 ns)
foreach bandlevel 0 1
  if $bandlevel > 0
    let const.period = 3.5e-9
    let const.unitcur = ib/9
    alter vband dc = $&vddv
  else
    let const.unitcur = ib/4.5
  end
  let const.ta = t0 + 5*period - 0.4e-9
  let const.tb = t0 + 9*period - 0.4e-9
  let const.tstop = tb + 0.1e-9
  let const.j = 0
  while j < 3
    let const.wflat = reset_w - 40e-12 + (ext[j] + abs(ext[j]))/2
    alter @vupa[pulse] = [ 0 $&vddv $&t0 40e-12 40e-12 $&wflat $&period ]
    alter @vupn[pulse] = [ $&vddv 0 $&t0 40e-12 40e-12 $&wflat $&period ]
    let const.wflat = reset_w - 40e-12 + (abs(ext[j]) - ext[j])/2
    alter @vdna[pulse] = [ 0 $&vddv $&t0 40e-12 40e-12 $&wflat $&period ]
    alter @vdnn[pulse] = [ $&vddv 0 $&t0 40e-12 40e-12 $&wflat $&period ]
    tran 5p $&tstop 0 5p
    meas tran va find v(vctrl) at=$&ta
    meas tran vb find v(vctrl) at=$&tb
    meas tran up_area integ v(up) from=$&ta to=$&tb
    meas tran dn_area integ v(dn) from=$&ta to=$&tb
    let const.slopes[j] = (vb - va)/4
    let const.wnet[j] = (up_area - dn_area)/vddv/4
    let const.j = j + 1
  end
  let const.gains[2*$bandlevel] = cl*(slopes[1] - slopes[0])/((wnet[1] - wnet[0])*22*unitcur)
  let const.gains[2*$bandlevel + 1] = cl*(slopes[2] - slopes[0])/((wnet[2] - wnet[0])*22*unitcur)
end
alter vband dc = 0
let const.period = 2.5e-9
let const.g_up = gains[0]
let const.g_dn = gains[1]
let const.g_est = (gains[0] + gains[1])/2
let const.g_band1_up = gains[2]
let const.g_band1_dn = gains[3]
let const.g_band1 = (gains[2] + gains[3])/2
let const.g_band_ratio = g_band1/g_est
alter @vupa[pulse] = [ 0 0 $&t0 40e-12 40e-12 1e-9 1e-6 ]
alter @vupn[pulse] = [ $&vddv $&vddv $&t0 40e-12 40e-12 1e-9 1e-6 ]
alter @vdna[pulse] = [ 0 0 $&t0 40e-12 40e-12 1e-9 1e-6 ]
alter @vdnn[pulse] = [ $&vddv $&vddv $&t0 40e-12 40e-12 1e-9 1e-6 ]

* window gating with 300 ps commands: max opens the up switch, miss the up switch alone,
* min the dn switch
let const.wflat = 260e-12
alter @vmax[pulse] = [ 0 $&vddv 0 40e-12 40e-12 1e-6 2e-6 ]
alter @vupa[pulse] = [ 0 $&vddv $&t0 40e-12 40e-12 $&wflat 1e-6 ]
alter @vupn[pulse] = [ $&vddv 0 $&t0 40e-12 40e-12 $&wflat 1e-6 ]
tran 5p 6n 0 5p
meas tran q_pulse integ i(vmcp) from=1.6n to=6n
let const.qmax = q_pulse - qbase
alter @vmax[pulse] = [ 0 0 0 40e-12 40e-12 1e-6 2e-6 ]
alter @vmiss[pulse] = [ 0 $&vddv 0 40e-12 40e-12 1e-6 2e-6 ]
alter @vdna[pulse] = [ 0 $&vddv $&t0 40e-12 40e-12 $&wflat 1e-6 ]
alter @vdnn[pulse] = [ $&vddv 0 $&t0 40e-12 40e-12 $&wflat 1e-6 ]
tran 5p 6n 0 5p
meas tran q_pulse integ i(vmcp) from=1.6n to=6n
let const.qmiss = q_pulse - qbase
alter @vmiss[pulse] = [ 0 0 0 40e-12 40e-12 1e-6 2e-6 ]
alter @vmin[pulse] = [ 0 $&vddv 0 40e-12 40e-12 1e-6 2e-6 ]
alter @vupa[pulse] = [ 0 0 $&t0 40e-12 40e-12 1e-9 1e-6 ]
alter @vupn[pulse] = [ $&vddv $&vddv $&t0 40e-12 40e-12 1e-9 1e-6 ]
tran 5p 6n 0 5p
meas tran q_pulse integ i(vmcp) from=1.6n to=6n
let const.qmin = qbase - q_pulse
alter @vmin[pulse] = [ 0 0 0 40e-12 40e-12 1e-6 2e-6 ]
alter @vdna[pulse] = [ 0 0 $&t0 40e-12 40e-12 1e-9 1e-6 ]
alter @vdnn[pulse] = [ $&vddv $&vddv $&t0 40e-12 40e-12 1e-9 1e-6 ]
let const.q_up_max_fc = qmax*1e15
let const.q_miss_fc = qmiss*1e15
let const.q_dn_min_fc = qmin*1e15
if abs(qmax) > 0.1*qup[3]
  echo "gating check failed: max lets more than a tenth of a 300 ps up through"
end
if abs(qmiss + qdn[3]) > 0.1*qdn[3]
  echo "gating check failed: with miss a 300 ps up and dn do not give the dn charge alone"
end
if abs(qmin) > 0.1*qdn[3]
  echo "gating check failed: min lets more than a tenth of a 300 ps dn through"
end

* max rising 500 ps into a 1 ns up: delay from max to the up switch opening
let const.wlong = t0 + 0.5e-9
alter @vupa[pulse] = [ 0 $&vddv $&t0 40e-12 40e-12 960e-12 1e-6 ]
alter @vupn[pulse] = [ $&vddv 0 $&t0 40e-12 40e-12 960e-12 1e-6 ]
alter @vmax[pulse] = [ 0 $&vddv $&wlong 40e-12 40e-12 1e-6 2e-6 ]
tran 5p 4n 0 5p
meas tran t_max when v(max)=0.6 rise=1
meas tran t_open when v(xcp.upsw)=0.6 fall=1
let const.stopdelay = t_open - t_max
let const.stop_delay_ps = stopdelay*1e12

* figures, printed last so that no simulator message lands inside one
echo "mismatch_c16_max_pct = $&mismatch_c16_max_pct"
echo "mismatch_c27_max_pct = $&mismatch_c27_max_pct"
echo "mismatch_c22_max_pct = $&mismatch_c22_max_pct"
echo "source_vl_ua = $&source_vl_ua"
echo "sink_vl_ua = $&sink_vl_ua"
echo "source_vinit_ua = $&source_vinit_ua"
echo "sink_vinit_ua = $&sink_vinit_ua"
echo "source_vh_ua = $&source_vh_ua"
echo "sink_vh_ua = $&sink_vh_ua"
echo "vctrl_vl_mv = $&vctrl_vl_mv"
echo "vctrl_vh_mv = $&vctrl_vh_mv"
echo "sink_droop_vl_pct = $&sink_droop_vl_pct"
echo "sink_droop_vh_pct = $&sink_droop_vh_pct"
echo "mismatch_vl_pct = $&mismatch_vl_pct"
echo "mismatch_vinit_pct = $&mismatch_vinit_pct"
echo "mismatch_vh_pct = $&mismatch_vh_pct"
echo "ibias_ua = $&ibias_ua"
echo "unit_ua = $&unit_ua"
echo "unit_offset_pct = $&unit_offset_pct"
echo "source_band1_ua = $&source_band1_ua"
echo "sink_band1_ua = $&sink_band1_ua"
echo "band_ratio = $&band_ratio"
echo "pump_power_uw = $&pump_power_uw"
echo "pump_power_band1_uw = $&pump_power_band1_uw"
echo "preset_settle_ns = $&preset_settle_ns"
echo "w_up_50_ps = $&w_up_50_ps"
echo "q_up_50_fc = $&q_up_50_fc"
echo "q_up_50_ratio = $&q_up_50_ratio"
echo "w_up_100_ps = $&w_up_100_ps"
echo "q_up_100_fc = $&q_up_100_fc"
echo "q_up_100_ratio = $&q_up_100_ratio"
echo "w_up_200_ps = $&w_up_200_ps"
echo "q_up_200_fc = $&q_up_200_fc"
echo "q_up_200_ratio = $&q_up_200_ratio"
echo "w_up_300_ps = $&w_up_300_ps"
echo "q_up_300_fc = $&q_up_300_fc"
echo "q_up_300_ratio = $&q_up_300_ratio"
echo "q_up_slope_ratio = $&q_up_slope_ratio"
echo "w_dn_50_ps = $&w_dn_50_ps"
echo "q_dn_50_fc = $&q_dn_50_fc"
echo "q_dn_50_ratio = $&q_dn_50_ratio"
echo "w_dn_100_ps = $&w_dn_100_ps"
echo "q_dn_100_fc = $&q_dn_100_fc"
echo "q_dn_100_ratio = $&q_dn_100_ratio"
echo "w_dn_200_ps = $&w_dn_200_ps"
echo "q_dn_200_fc = $&q_dn_200_fc"
echo "q_dn_200_ratio = $&q_dn_200_ratio"
echo "w_dn_300_ps = $&w_dn_300_ps"
echo "q_dn_300_fc = $&q_dn_300_fc"
echo "q_dn_300_ratio = $&q_dn_300_ratio"
echo "q_dn_slope_ratio = $&q_dn_slope_ratio"
echo "g_up = $&g_up"
echo "g_dn = $&g_dn"
echo "g_est = $&g_est"
echo "g_band1_up = $&g_band1_up"
echo "g_band1_dn = $&g_band1_dn"
echo "g_band1 = $&g_band1"
echo "g_band_ratio = $&g_band_ratio"
echo "q_up_max_fc = $&q_up_max_fc"
echo "q_miss_fc = $&q_miss_fc"
echo "q_dn_min_fc = $&q_dn_min_fc"
echo "stop_delay_ps = $&stop_delay_ps"
.endc
.end
