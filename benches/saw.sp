saw testbench
.include header.spice
.include ../spice/refgen.spice
.include ../spice/saw.spice
.include ../spice/comp.spice
.include ../spice/hitdet.spice
.option method=trap

* the saw under test alone on vdd, everything else on vaux
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* references, with the outputs not used here sinking from vaux
xref vl vinit vh vref_amp ib_saw1 ib_saw2 vaux ib_rise vaux ib_amp vaux vaux vaux 0 refgen

* trig from ck_int, 400 MHz with 40 ps edges through a kit buffer
vtrig trigs 0 dc 0 pulse(0 {vdd} 0.5n 40p 40p 1.21n 2.5n)
* the long and held cycles come from vmemory, which stays at zero until then
vmemory trigm trigs dc 0 pwl(0 0 1u 0)
rtrig trigm trigr 50
xbtrig trig trigr vaux 0 sg13g2_buf_2

* hold starts high so the first ramp starts from ground, as after a select toggle
vhold holds 0 dc 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0)
xbhold hold holds vaux 0 sg13g2_buf_1

* code and band bits through kit buffers, as from the logic's registers
vband bands 0 dc 0
xbband band bands vaux 0 sg13g2_buf_1
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
xbc0 code0 c0s vaux 0 sg13g2_buf_1
xbc1 code1 c1s vaux 0 sg13g2_buf_1
xbc2 code2 c2s vaux 0 sg13g2_buf_1
xbc3 code3 c3s vaux 0 sg13g2_buf_1
xbc4 code4 c4s vaux 0 sg13g2_buf_1

xsaw trig hold band code0 code1 code2 code3 code4 ib_saw1 ramp vdd 0 saw

* ramp load as the rise ramp in the loop: rise and amp comparators and the top level's wire estimate
* vctrl sits at vinit, held by a source in place of the loop filter
vctrl vctrl 0 {0.24*vdd}
xrise ramp vctrl ib_rise vout_rise vaux 0 comp
xamp ramp vref_amp ib_amp cmp_amp vaux 0 comp
xwramp ramp 0 cparasitic c=4f

* the amp comparator into hitdet, as the logic's search sees it; the rise output into a kit
* inverter standing in for og and the fall saw
xhit cmp_amp vout_rise trig 0 hit miss vaux 0 hitdet
xlrise rise_next vout_rise vaux 0 sg13g2_inv_2
xlhit hit_next hit vaux 0 sg13g2_inv_1

* unit current: a second saw at code 1 with its ramp held by a source
vunitband unitband 0 dc 0
xunit 0 0 unitband vaux 0 0 0 0 ib_saw2 probe vaux 0 saw
vprobe probe 0 dc {0.25*vdd}

.control
op
let vov = v(vaux) - v(ib_saw2) - @n.xunit.xmsrc0.nsg13_lv_pmos[vth]
let top = 0.46*v(vdd)
set supply_v = "$&v(vdd)"
set vref_v = "$&v(vref_amp)"
set unit_a = "$&i(vprobe)"
set vov_v = "$&vov"
alter vprobe dc = $&top
op
let margin = v(vaux) - v(xunit.node0) - @n.xunit.xmsrc0.nsg13_lv_pmos[vdss]
let droop = (i(vprobe)/$unit_a - 1)*100
set margin_v = "$&margin"
set droop_pct = "$&droop"
let quarter = 0.25*v(vdd)
alter vprobe dc = $&quarter
alter vunitband dc = $supply_v
op
set unit_low_a = "$&i(vprobe)"

* state lives in the const plot, results of each run pass through variables
setplot const
let supply = $supply_v
let vref = $vref_v
let unit = $unit_a
let unit_low = $unit_low_a
let half = supply/2

* slope search at 400 and 200 MHz as the logic runs it on hit, from the tables that
* slope_search.ctl holds (python -m sim.search): each trial's code and band at its node, the
* next node by the answer, and the searched code, band and error bit after the last answer. A
* last run at the searched code gives the figures. hit is read after the sample of the second
* ramp.
.include slope_search.ctl
foreach period 2.5e-9 5e-9
  let per = $period
  let width = per/2 - 40e-12
  alter @vtrig[pulse] = [ 0 $&supply 0.5e-9 40e-12 40e-12 $&width $&per ]
  let tstop = 0.5e-9 + 2*per + 1.9e-9
  let stop = 0.5e-9 + 2*per - 0.05e-9
  let read = 0.5e-9 + 2*per + 1.8e-9
  let onset = 0.1*supply
  let node = 0
  let pass = 0
  while pass <= slope_answers
    if pass < slope_answers
      let trial = slope_trial_code[node]
      let band = slope_trial_band[node]
    else
      let leaf = node - slope_nodes
      let trial = slope_code[leaf]
      let band = slope_band[leaf]
    end
    let rest = trial
    let b4 = floor(rest/16)
    let rest = rest - 16*b4
    let b3 = floor(rest/8)
    let rest = rest - 8*b3
    let b2 = floor(rest/4)
    let rest = rest - 4*b2
    let b1 = floor(rest/2)
    let b0 = rest - 2*b1
    let l4 = b4*supply
    let l3 = b3*supply
    let l2 = b2*supply
    let l1 = b1*supply
    let l0 = b0*supply
    let lband = band*supply
    alter vc4 dc = $&l4
    alter vc3 dc = $&l3
    alter vc2 dc = $&l2
    alter vc1 dc = $&l1
    alter vc0 dc = $&l0
    alter vband dc = $&lband
    tran 5p $&tstop 0 10p
    meas tran peak_run find v(ramp) when v(xsaw.reset)=$&onset rise=1 td=$&stop
    meas tran hit_run find v(hit) at=$&read
    set last_run = $curplot
    set peak_v = "$&peak_run"
    set hit_v = "$&hit_run"
    setplot const
    let peak = $peak_v
    let hit = $hit_v
    if pass < slope_answers
      let node = 2*node + 2
      if hit < half
        let node = node - 1
      end
    end
    let pass = pass + 1
  end
  let error = slope_error[leaf]

  * figures at the searched code
  if per < 3e-9
    let code400 = trial
    let band400 = band
    let error400 = error
    let excess400 = (peak - vref)*1000
    let edge = 0.5e-9 + per - 0.1e-9
    let level = 0.9*supply
    let l08 = 0.08*supply
    let l10 = 0.10*supply
    let l12 = 0.12*supply
    let l36 = 0.36*supply
    let l40 = 0.40*supply
    let cycle = 0.5e-9 + per
    let cycle_end = cycle + per
    setplot $last_run
    meas tran gaterise when v(xsaw.gate)=$&half rise=1 td=$&edge
    meas tran gatefall when v(xsaw.gate)=$&half fall=1 td=$&edge
    meas tran trigrise when v(trig)=$&half rise=1 td=$&edge
    meas tran settle find v(ramp) when v(xsaw.gate)=$&level fall=1 td=$&edge
    let t1 = gatefall + 0.3e-9
    let t2 = gatefall + 0.6e-9
    meas tran v1 find v(ramp) at=$&t1
    meas tran v2 find v(ramp) at=$&t2
    meas tran t08 when v(ramp)=$&l08 rise=1 td=$&gatefall
    meas tran t10 when v(ramp)=$&l10 rise=1 td=$&gatefall
    meas tran t12 when v(ramp)=$&l12 rise=1 td=$&gatefall
    meas tran t36 when v(ramp)=$&l36 rise=1 td=$&gatefall
    meas tran t40 when v(ramp)=$&l40 rise=1 td=$&gatefall
    meas tran supply_current avg i(vdd) from=$&cycle to=$&cycle_end
    let trst = (gatefall - gaterise)*1e12
    let lag = (gatefall - trigrise)*1e12
    let start = (v1 - (v2 - v1)*(t1 - gatefall)/(t2 - t1))*1000
    let slope = 0.3*supply/(t40 - t10)
    let linearity = ((t12 - t08)/(t40 - t36) - 1)*100
    let ctotal = code400*unit/slope*1e15
    let power = -supply_current*supply*1e6
    let ramp_power = (code400 + 4)*unit*supply*1e6
    let settle_mv = settle*1000
    let slope_ns = slope*1e-9
    set trst_v = "$&trst"
    set lag_v = "$&lag"
    set start_v = "$&start"
    set settle_v = "$&settle_mv"
    set slope_v = "$&slope_ns"
    set linearity_v = "$&linearity"
    set ctotal_v = "$&ctotal"
    set power_v = "$&power"
    set ramp_power_v = "$&ramp_power"
    set code400_v = "$&code400"
    set band400_v = "$&band400"
    set error400_v = "$&error400"
    set excess400_v = "$&excess400"
    setplot const
  else
    let code200 = trial
    let band200 = band
    let error200 = error
    let excess200 = (peak - vref)*1000
    set code200_v = "$&code200"
    set band200_v = "$&band200"
    set error200_v = "$&error200"
    set excess200_v = "$&excess200"
  end
end

* hold keeps the ramp in reset through trig edges
alter @vhold[pwl] = [ 0 $&supply 1e-6 $&supply ]
alter @vtrig[pulse] = [ 0 $&supply 0.5e-9 40e-12 40e-12 1.21e-9 2.5e-9 ]
tran 5p 3.4e-9 0 10p
meas tran held max v(ramp) from=0.4e-9 to=3.4e-9
let held_mv = held*1000
set held_v = "$&held_mv"

* memory of a long and a held cycle at the 400 MHz code
setplot const
let rest = code400
let b4 = floor(rest/16)
let rest = rest - 16*b4
let b3 = floor(rest/8)
let rest = rest - 8*b3
let b2 = floor(rest/4)
let rest = rest - 4*b2
let b1 = floor(rest/2)
let b0 = rest - 2*b1
let l4 = b4*supply
let l3 = b3*supply
let l2 = b2*supply
let l1 = b1*supply
let l0 = b0*supply
let lband = band400*supply
alter vc4 dc = $&l4
alter vc3 dc = $&l3
alter vc2 dc = $&l2
alter vc1 dc = $&l1
alter vc0 dc = $&l0
alter vband dc = $&lband

* edge 9 comes 250 ps late, and edge 13 half a period late as after a flip of Select
* hold takes polmux's typical timing, 849 ps wide and ending 77 ps after edge 13
let per = 2.5e-9
let high = per/2
let edges = vector(16)
let k = 0
let t = 0.5e-9
set trig_pwl = "0 0"
while k < 16
  let edges[k] = t
  let rise_end = t + 40e-12
  let fall_start = t + high - 40e-12
  let fall_end = t + high
  set trig_pwl = "$trig_pwl $&t 0 $&rise_end $&supply $&fall_start $&supply $&fall_end 0"
  let t = t + per
  if k = 8
    let t = t + 250e-12
  end
  if k = 12
    let t = t + per/2
  end
  let k = k + 1
end
let hold_fall = edges[13] + 77e-12
let hold_rise = hold_fall - 849e-12
let hold_rise_end = hold_rise + 40e-12
let hold_fall_end = hold_fall + 40e-12
alter @vtrig[pulse] = [ 0 0 0.5e-9 40e-12 40e-12 1.21e-9 2.5e-9 ]
alter @vmemory[pwl] = [ $trig_pwl ]
alter @vhold[pwl] = [ 0 $&supply 0.3e-9 $&supply 0.34e-9 0 $&hold_rise 0 $&hold_rise_end $&supply $&hold_fall $&supply $&hold_fall_end 0 ]
let tstop = edges[15] + 0.5e-9
tran 5p $&tstop 0 10p
set memory_run = $curplot
setplot const

* steady ramp 7, first and second ramps after the long ramp 8 and the held ramp 12
let slopes = vector(5)
let shifts = vector(5)
let n = 0
foreach ramp 7 9 10 13 14
  let edge = edges[$ramp]
  let after = edge + 0.1e-9
  setplot $memory_run
  meas tran memory_gatefall when v(xsaw.gate)=$&half fall=1 td=$&after
  meas tran memory_reset when v(xsaw.gate)=$&half rise=1 td=$&memory_gatefall
  meas tran memory_t10 when v(ramp)=$&l10 rise=1 from=$&memory_gatefall to=$&memory_reset
  meas tran memory_t12 when v(ramp)=$&l12 rise=1 from=$&memory_gatefall to=$&memory_reset
  meas tran memory_t40 when v(ramp)=$&l40 rise=1 from=$&memory_gatefall to=$&memory_reset
  let ramp_slope = 0.3*supply/(memory_t40 - memory_t10)
  let ramp_lag = memory_t12 - memory_gatefall
  set memory_slope_v = "$&ramp_slope"
  set memory_lag_v = "$&ramp_lag"
  setplot const
  let slopes[n] = $memory_slope_v
  let shifts[n] = $memory_lag_v
  let n = n + 1
end
let memory_steady = slopes[0]*1e-9
let long_first = (slopes[1]/slopes[0] - 1)*100
let long_second = (slopes[2]/slopes[0] - 1)*100
let hold_first = (slopes[3]/slopes[0] - 1)*100
let hold_second = (slopes[4]/slopes[0] - 1)*100
let long_first_shift = (shifts[1] - shifts[0])*1e12
let long_second_shift = (shifts[2] - shifts[0])*1e12
let hold_first_shift = (shifts[3] - shifts[0])*1e12
let hold_second_shift = (shifts[4] - shifts[0])*1e12

let unit_ua = $unit_a*1e6
let low_ratio = $unit_low_a/$unit_a
let vov_mv = $vov_v*1000
let margin_mv = $margin_v*1000
echo "code_400 = $code400_v"
echo "band_400 = $band400_v"
echo "error_400 = $error400_v"
echo "code_200 = $code200_v"
echo "band_200 = $band200_v"
echo "error_200 = $error200_v"
echo "start_mv = $start_v"
echo "settle_mv = $settle_v"
echo "peak_minus_vref_mv = $excess400_v"
echo "peak_minus_vref_200_mv = $excess200_v"
echo "trst_ps = $trst_v"
echo "trig_to_ramp_ps = $lag_v"
echo "slope_v_per_ns = $slope_v"
echo "linearity_pct = $linearity_v"
echo "ctotal_ff = $ctotal_v"
echo "unit_ua = $&unit_ua"
echo "unit_low_band_ratio = $&low_ratio"
echo "unit_droop_pct = $droop_pct"
echo "vov_mv = $&vov_mv"
echo "sat_margin_mv = $&margin_mv"
echo "power_uw = $power_v"
echo "source_power_uw = $ramp_power_v"
echo "hold_peak_mv = $held_v"
echo "memory_steady_slope_v_per_ns = $&memory_steady"
echo "memory_long_first_pct = $&long_first"
echo "memory_long_second_pct = $&long_second"
echo "memory_hold_first_pct = $&hold_first"
echo "memory_hold_second_pct = $&hold_second"
echo "memory_long_first_shift_ps = $&long_first_shift"
echo "memory_long_second_shift_ps = $&long_second_shift"
echo "memory_hold_first_shift_ps = $&hold_first_shift"
echo "memory_hold_second_shift_ps = $&hold_second_shift"
.endc
.end
