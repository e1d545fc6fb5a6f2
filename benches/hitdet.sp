hitdet sampling threshold, code change blanking and miss
.include header.spice
.include ../spice/hitdet.spice
.option method=trap
.options noinit

.param cmp_offset=0 change_time=20n rise_offset=0 rise_period=100n late_offset=50n
vsupply vdd 0 {vdd}
* the code-change copy has its own supply for the power figure
vsupply_c vdd_c 0 {vdd}

* ck_int: kit inv_2 behind 50 ohm from a 40 ps pulse, pin rises near 0.29 ns and then every 2.5 ns.
* the rest of the net is the rise saw's trigger (about an inv_2 input) and 15 fF of wire.
.subckt ck_int_driver out vdd
vsource source 0 pulse({vdd} 0 0.25n 40p 40p 1.21n 2.5n)
rsource source drive 50
xdrive out drive vdd 0 sg13g2_inv_2
xtrigger trigger_load out vdd 0 sg13g2_inv_2
xwire out 0 cparasitic c=15f
.ends

* cmp: the amp comparator ends in inv_2 sizes and 6 fF of wire
.subckt cmp_driver out vdd first=0 width=0.3n period=100n
vsource source 0 pulse({vdd} 0 {first} 40p 40p {width} {period})
rsource source drive 50
xdrive out drive vdd 0 sg13g2_inv_2
xwire out 0 cparasitic c=6f
.ends

* hit goes to the lockdet synchroniser, one kit flop d input, and 8 fF of wire
.subckt hit_load in vdd
xload q 0 in vdd vdd 0 sg13g2_dfrbpq_1
xwire in 0 cparasitic c=8f
.ends

* threshold copy: one cmp edge placed cmp_offset after the second ck_int edge, code_chg low.
* rise, from the rise comparator, has its own edge rise_offset after that edge; it takes the
* same driver as cmp, and miss the same load as hit.
xck_t ck_int_t vdd ck_int_driver
xcmp_t cmp_t vdd cmp_driver first={2.76n+cmp_offset}
xrise_t rise_t vdd cmp_driver first={2.76n+rise_offset} period={rise_period}
xdut_t cmp_t rise_t ck_int_t 0 hit_t miss_t vdd 0 hitdet
xload_t hit_t vdd hit_load
xloadm_t miss_t vdd hit_load

* code-change copy: cmp rises 0.4 ns before every ck_int edge and falls 0.2 ns after it,
* as on a ramp that crosses vref_amp in time; code_chg is a level held for four cycles
xck_c ck_int_c vdd ck_int_driver
xcmp_c cmp_c vdd cmp_driver first=2.32n width=0.56n period=2.5n
vchange change_source 0 pwl(0 {vdd} {change_time-0.03n} {vdd} {change_time+0.01n} 0
+ {change_time+9.97n} 0 {change_time+10.01n} {vdd})
rchange change_source change_drive 50
xchangedrv code_chg_c change_drive vdd 0 sg13g2_inv_1
* a single rise edge late_offset after the second ck_int edge, for the end of miss's blind interval
xrise_c rise_c vdd cmp_driver first={2.76n+late_offset}
xdut_c cmp_c rise_c ck_int_c code_chg_c hit_c miss_c vdd_c 0 hitdet
xload_c hit_c vdd hit_load

.control
set half = 0.6
set step = 5p

* vectors made before the first analysis live in the const plot and survive each reset
let offset_in = 0
let offset_out = 2n
let try_offset = 0
let hit_second = 0
let split_in = 0
let split_out = 2n
let try_split = 0
let miss_second = 0
let late_in = 2n
let late_out = 0
let try_late = 0
let miss_third = 0
let run = 0
let mid_ok = 0
let edge_ok = 0
let power_uw = 0

* threshold: hit after the second ck_int edge reads 1 up to this cmp offset.
* split: a rise edge up to this offset after the second edge counts for the ramp that ended
* there, so miss after the second edge reads 0. late: from this offset on it counts for the
* ramp that starts there, so miss after the third edge reads 0; between the two it is lost.
* the three are bisected in the same runs, to 2 ps.
while run < 10
  let try_offset = (offset_in + offset_out)/2
  let try_split = (split_in + split_out)/2
  let try_late = (late_in + late_out)/2
  alterparam cmp_offset = $&try_offset
  alterparam rise_offset = $&try_split
  alterparam late_offset = $&try_late
  reset
  tran $step 7.6n
  meas tran hit_second find v(hit_t) at=5.09n
  meas tran miss_second find v(miss_t) at=5.09n
  meas tran miss_third find v(miss_c) at=7.59n
  if hit_second gt $half
    let offset_in = try_offset
  else
    let offset_out = try_offset
  end
  if miss_second lt $half
    let split_in = try_split
  else
    let split_out = try_split
  end
  if miss_third lt $half
    let late_in = try_late
  else
    let late_out = try_late
  end
  let run = run + 1
end

* one more run 50 ps inside the threshold, clear of the sample flop's slow resolution there:
* hit must read 1 after edge 2 and be cleared after edge 3
let try_offset = offset_in - 50p
alterparam cmp_offset = $&try_offset
alterparam late_offset = 50n
reset
tran $step 7.6n
meas tran hit_second_in find v(hit_t) at=5.09n
meas tran hit_third find v(hit_t) at=7.59n
meas tran ck_rise when v(ck_int_t)=$half rise=2
meas tran cmp_rise when v(cmp_t)=$half rise=1
meas tran sample_rise when v(xdut_t.ck_sample)=$half rise=2
meas tran clear_rise when v(xdut_t.clear)=$half rise=2
meas tran clear_fall when v(xdut_t.clear)=$half fall=2
let pin_shift = cmp_rise - ck_rise - try_offset
let threshold_ps = ((offset_in + offset_out)/2 + pin_shift)*1e12
let sample_delay_ps = (sample_rise - ck_rise)*1e12
let clear_width_ps = (clear_fall - clear_rise)*1e12
let clear_ok = (hit_second_in gt 0.9) & (hit_third lt 0.3)
echo "threshold_ps = $&threshold_ps"
echo "sample_delay_ps = $&sample_delay_ps"
echo "clear_width_ps = $&clear_width_ps"
echo "capture_cleared_ok = $&clear_ok"

* miss: ramp 1 crosses 50 ps before the split, ramp 2 has no crossing, and ramp 3 crosses
* 50 ps after the blind interval; miss reads 0, 1, 0 after edges 2 to 4
let try_split = split_in - 50p
let gap = 2.5n + late_in + 50p - try_split
alterparam rise_offset = $&try_split
alterparam rise_period = $&gap
reset
tran $step 10.1n
meas tran miss_s2 find v(miss_t) at=5.09n
meas tran miss_s3 find v(miss_t) at=7.59n
meas tran miss_s4 find v(miss_t) at=10.09n
meas tran ck_rise_m when v(ck_int_t)=$half rise=2
meas tran rise_pin when v(rise_t)=$half rise=1
meas tran miss_clock when v(xdut_t.ck_miss)=$half rise=2
let rise_shift = rise_pin - ck_rise_m - try_split
let split_ps = ((split_in + split_out)/2 + rise_shift)*1e12
let blind_ps = ((late_in + late_out)/2 + rise_shift)*1e12
let miss_clock_ps = (miss_clock - ck_rise_m)*1e12
let miss_ok = (miss_s2 lt 0.3) & (miss_s3 gt 0.9) & (miss_s4 lt 0.3)
echo "miss_split_ps = $&split_ps"
echo "miss_blind_end_ps = $&blind_ps"
echo "miss_sample_delay_ps = $&miss_clock_ps"
echo "miss_case_ok = $&miss_ok"

* code change in mid ramp (before edge 4) and just after an edge (edge 4 plus 150 ps).
* samples n = 3 to 6 are read 2.3 ns after edge n.
alterparam cmp_offset = 0
alterparam change_time = 6.59n
reset
tran $step 15.2n
meas tran mid_s3 find v(hit_c) at=7.59n
meas tran mid_s4 find v(hit_c) at=10.09n
meas tran mid_s5 find v(hit_c) at=12.59n
meas tran mid_s6 find v(hit_c) at=15.09n
let mid_ok = (mid_s3 gt 0.9) & (mid_s4 lt 0.3) & (mid_s5 gt 0.9) & (mid_s6 gt 0.9)
let supply_power = -v(vdd_c)*i(vsupply_c)
meas tran power_avg avg supply_power from=0.29n to=10.29n
let power_uw = power_avg*1e6

alterparam change_time = 7.94n
reset
tran $step 15.2n
meas tran edge_s3 find v(hit_c) at=7.59n
meas tran edge_s4 find v(hit_c) at=10.09n
meas tran edge_s5 find v(hit_c) at=12.59n
meas tran edge_s6 find v(hit_c) at=15.09n
let edge_ok = (edge_s3 gt 0.9) & (edge_s4 lt 0.3) & (edge_s5 lt 0.3) & (edge_s6 gt 0.9)
let code_chg_ignored = mid_ok & edge_ok
echo "code_chg_ignored = $&code_chg_ignored"
echo "code_chg_mid_ramp_ok = $&mid_ok"
echo "code_chg_after_edge_ok = $&edge_ok"
echo "power_uw = $&power_uw"
.endc
.end
