lockdet window edges and synchronisers
.include header.spice
.include ../spice/lockdet.spice
.option method=trap
.options noinit

.param offset_a=0 offset_b=0
vsupply vdd 0 {vdd}
* copy a has its own supply for the power figure
vsupply_a vdd_a 0 {vdd}

* clock driver: kit inv_2 behind 50 ohm from a 40 ps pulse, pin rises near 0.29 ns
.subckt clock_driver out vdd shift=0
vsource source 0 pulse({vdd} 0 {0.25n+shift} 40p 40p 1.21n 2.5n)
rsource source drive 50
xdrive out drive vdd 0 sg13g2_inv_2
.ends

* hit, max and min from kit inverters, switched once at 5 ns
vhit hit_source 0 pwl(0 {vdd} 5n {vdd} 5.04n 0)
vmax max_source 0 pwl(0 0 5n 0 5.04n {vdd})
vmin min_source 0 pwl(0 {vdd} 5n {vdd} 5.04n 0)
rhit hit_source hit_drive 50
rmax max_source max_drive 50
rmin min_source min_drive 50
xhitdrv hit hit_drive vdd 0 sg13g2_inv_1
xmaxdrv max max_drive vdd 0 sg13g2_inv_1
xmindrv min min_drive vdd 0 sg13g2_inv_1

* two copies, each with its own clock pair
xref_a ref_a vdd clock_driver shift=0
xfb_a fb_a vdd clock_driver shift={offset_a}
xdut_a ref_a fb_a hit max min hit early_a late_a hit_s max_s min_s miss_s vdd_a 0 lockdet
xref_b ref_b vdd clock_driver shift=0
xfb_b fb_b vdd clock_driver shift={offset_b}
xdut_b ref_b fb_b hit max min hit early_b late_b hit_b max_b min_b miss_b vdd 0 lockdet

* loads: a kit flop d input of the control logic on every output used
.subckt logic_load in vdd
xload q 0 in vdd vdd 0 sg13g2_dfrbpq_1
.ends
xload1 early_a vdd logic_load
xload2 late_a vdd logic_load
xload3 hit_s vdd logic_load
xload4 max_s vdd logic_load
xload5 min_s vdd logic_load
xload6 early_b vdd logic_load
xload7 late_b vdd logic_load

.control
set half = 0.6
set step = 5p

* vectors made before the first analysis live in the const plot and survive each reset
let early_bits = vector(33)
let late_bits = vector(33)
let run = 0
let point = 0
let point_a = 0
let point_b = 0
let shift_a = 0
let shift_b = 0
let early_changes = 0
let late_changes = 0
let early_last_high = -1
let late_first_high = -1
let early_in = 0
let early_out = 0
let late_in = 0
let late_out = 0
let try_early = 0
let try_late = 0
let pin_shift_a = 0
let pin_shift_b = 0
let last = 0
let level_early_a = 0
let level_late_a = 0
let level_early_b = 0
let level_late_b = 0

* coarse sweep from -80 to +80 ps in 5 ps, copy a on the even points and copy b on the odd ones.
* the window flops are read 0.45 ns after the first ref edge, ahead of the retiming flops,
* which the last run checks
echo "offset_ps early late"
while run < 17
  let point_a = 2*run
  let point_b = 2*run + 1
  let shift_a = -80p + point_a*5p
  let shift_b = -80p + point_b*5p
  alterparam offset_a = $&shift_a
  alterparam offset_b = $&shift_b
  reset
  tran $step 0.74n
  let last = length(time) - 1
  let level_early_a = v(xdut_a.early_raw)[last]
  let level_late_a = v(xdut_a.late_raw)[last]
  let level_early_b = v(xdut_b.early_raw)[last]
  let level_late_b = v(xdut_b.late_raw)[last]
  let early_bits[point_a] = level_early_a gt $half
  let late_bits[point_a] = level_late_a gt $half
  let offset_ps = shift_a*1e12
  let bit_early = early_bits[point_a]
  let bit_late = late_bits[point_a]
  echo "$&offset_ps $&bit_early $&bit_late"
  if point_b < 33
    let early_bits[point_b] = level_early_b gt $half
    let late_bits[point_b] = level_late_b gt $half
    let offset_ps = shift_b*1e12
    let bit_early = early_bits[point_b]
    let bit_late = late_bits[point_b]
    echo "$&offset_ps $&bit_early $&bit_late"
  end
  let run = run + 1
end

* each output must change exactly once across the sweep
let point = 1
while point < 33
  if early_bits[point] ne early_bits[point - 1]
    let early_changes = early_changes + 1
    let early_last_high = point - 1
  end
  if late_bits[point] ne late_bits[point - 1]
    let late_changes = late_changes + 1
    let late_first_high = point
  end
  let point = point + 1
end
let sweep_ok = (early_changes eq 1) & (late_changes eq 1) & (early_bits[0] eq 1) & (late_bits[32] eq 1)
echo "sweep_monotonic = $&sweep_ok"

* refine each edge inside its 5 ps step, copy a on early and copy b on late
let early_in = -80p + early_last_high*5p
let early_out = early_in + 5p
let late_in = -80p + late_first_high*5p
let late_out = late_in - 5p
let run = 0
while run < 4
  let try_early = (early_in + early_out)/2
  let try_late = (late_in + late_out)/2
  alterparam offset_a = $&try_early
  alterparam offset_b = $&try_late
  reset
  tran $step 0.74n
  let last = length(time) - 1
  let level_early_a = v(xdut_a.early_raw)[last]
  let level_late_b = v(xdut_b.late_raw)[last]
  if level_early_a gt $half
    let early_in = try_early
  else
    let early_out = try_early
  end
  if level_late_b gt $half
    let late_in = try_late
  else
    let late_out = try_late
  end
  let run = run + 1
end

* the pins lag the sources by the same driver delay; take the pin offsets of the last run
meas tran ref_a_rise when v(ref_a)=$half rise=1
meas tran fb_a_rise when v(fb_a)=$half rise=1
meas tran ref_b_rise when v(ref_b)=$half rise=1
meas tran fb_b_rise when v(fb_b)=$half rise=1
let pin_shift_a = fb_a_rise - ref_a_rise - try_early
let pin_shift_b = fb_b_rise - ref_b_rise - try_late
let edge_early_ps = ((early_in + early_out)/2 + pin_shift_a)*1e12
let edge_late_ps = ((late_in + late_out)/2 + pin_shift_b)*1e12
let window_centre_ps = (edge_early_ps + edge_late_ps)/2
echo "edge_early_ps = $&edge_early_ps"
echo "edge_late_ps = $&edge_late_ps"
echo "window_centre_ps = $&window_centre_ps"

* retimed outputs with fb 60 ps early on copy a and 60 ps late on copy b;
* hit and min rise at 5 ns and max falls, checked before and two ref cycles after
alterparam offset_a = -60p
alterparam offset_b = 60p
reset
tran $step 10.1n
meas tran early_a_out find v(early_a) at=4.9n
meas tran late_a_out find v(late_a) at=4.9n
meas tran early_b_out find v(early_b) at=4.9n
meas tran late_b_out find v(late_b) at=4.9n
let retime_ok = (early_a_out gt 0.9) & (late_a_out lt 0.3) & (early_b_out lt 0.3) & (late_b_out gt 0.9)
echo "outputs_retimed_ok = $&retime_ok"
meas tran hit_before find v(hit_s) at=4.9n
meas tran max_before find v(max_s) at=4.9n
meas tran min_before find v(min_s) at=4.9n
meas tran hit_after find v(hit_s) at=10n
meas tran max_after find v(max_s) at=10n
meas tran min_after find v(min_s) at=10n

* each output must change once, two falling ref edges after its input, which neither a lone
* flop nor a third one would give
meas tran hit_pin when v(hit)=$half rise=1
meas tran max_pin when v(max)=$half fall=1
meas tran min_pin when v(min)=$half rise=1
meas tran hit_out when v(hit_s)=$half rise=1 td=$&hit_pin
meas tran max_out when v(max_s)=$half fall=1 td=$&max_pin
meas tran min_out when v(min_s)=$half rise=1 td=$&min_pin
meas tran hit_out_last when v(hit_s)=$half rise=last
meas tran max_out_last when v(max_s)=$half fall=last
meas tran min_out_last when v(min_s)=$half rise=last
let sync_latency_cycles = (hit_out - hit_pin)/2.5n
let sync_latency_max_cycles = (max_out - max_pin)/2.5n
let sync_latency_min_cycles = (min_out - min_pin)/2.5n
let levels_ok = (hit_before lt 0.3) & (max_before gt 0.9) & (min_before lt 0.3) & (hit_after gt 0.9) & (max_after lt 0.3) & (min_after gt 0.9)
let once_ok = (abs(hit_out_last - hit_out) lt 1p) & (abs(max_out_last - max_out) lt 1p) & (abs(min_out_last - min_out) lt 1p)
let latency_ok = (sync_latency_cycles gt 1) & (sync_latency_cycles lt 2.5) & (sync_latency_max_cycles gt 1) & (sync_latency_max_cycles lt 2.5) & (sync_latency_min_cycles gt 1) & (sync_latency_min_cycles lt 2.5)
let sync_ok = levels_ok & once_ok & latency_ok
echo "sync_latency_cycles = $&sync_latency_cycles"
echo "sync_latency_max_cycles = $&sync_latency_max_cycles"
echo "sync_latency_min_cycles = $&sync_latency_min_cycles"
echo "sync_follow_ok = $&sync_ok"

* copy a over three whole ref cycles
let supply_power = -v(vdd_a)*i(vsupply_a)
meas tran power_avg avg supply_power from=0.29n to=7.79n
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"
.endc
.end
