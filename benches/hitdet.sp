hitdet sampling threshold, code change blanking and miss
.include header.spice
.include ../spice/hitdet.spice
.include ../spice/saw.spice
.include ../spice/comp.spice
.include ../spice/refgen.spice
.option method=trap
.options noinit

.param cmp_offset=0 change_time=20n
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

* threshold copy: one cmp edge placed cmp_offset after the second ck_int edge, code_chg low
xck_t ck_int_t vdd ck_int_driver
xcmp_t cmp_t vdd cmp_driver first={2.76n+cmp_offset}
xdut_t cmp_t 0 ck_int_t 0 hit_t miss_t vdd 0 hitdet
xload_t hit_t vdd hit_load

* code-change copy: cmp rises 0.4 ns before every ck_int edge and falls 0.2 ns after it,
* as on a ramp that crosses vref_amp in time; code_chg is a level held for four cycles
xck_c ck_int_c vdd ck_int_driver
xcmp_c cmp_c vdd cmp_driver first=2.32n width=0.56n period=2.5n
vchange change_source 0 pwl(0 {vdd} {change_time-0.03n} {vdd} {change_time+0.01n} 0
+ {change_time+9.97n} 0 {change_time+10.01n} {vdd})
rchange change_source change_drive 50
xchangedrv code_chg_c change_drive vdd 0 sg13g2_inv_1
xdut_c cmp_c 0 ck_int_c code_chg_c hit_c miss_c vdd_c 0 hitdet
xload_c hit_c vdd hit_load

* miss copy: a real rise ramp into the rise and amp comparators, vctrl stepped once a ramp
* through 200 ohm. ramp n runs from ck_int edge n (0.29 ns + (n-1)*2.5 ns) to edge n+1, with
* vctrl at vinit, vh + 10 mV (late crossing), above the peak (none), vl - 10 mV (early
* crossing), above the peak and vinit again.
vck_m ck_source_m 0 pulse({vdd} 0 0.25n 40p 40p 1.21n 2.5n)
rck_m ck_source_m ck_drive_m 50
xck_m ck_int_m ck_drive_m vdd 0 sg13g2_inv_2
xwck_m ck_int_m 0 cparasitic c=15f
xref_m vl vinit vh vref_amp ib_saw_m vdd vdd ib_rise_m vdd ib_amp_m vdd vdd vdd 0 refgen
vcode0 c0s 0 dc 0
vcode1 c1s 0 dc 0
vcode2 c2s 0 dc 0
vcode3 c3s 0 dc 0
vcode4 c4s 0 dc {vdd}
xcode0 code0 c0s vdd 0 sg13g2_buf_1
xcode1 code1 c1s vdd 0 sg13g2_buf_1
xcode2 code2 c2s vdd 0 sg13g2_buf_1
xcode3 code3 c3s vdd 0 sg13g2_buf_1
xcode4 code4 c4s vdd 0 sg13g2_buf_1
xsaw_m ck_int_m 0 0 code0 code1 code2 code3 code4 ib_saw_m ramp_m vdd 0 saw
xwramp_m ramp_m 0 cparasitic c=4f
vctrl_m ctrl_source_m 0 pwl(0 {0.24*vdd} 2.89n {0.24*vdd} 2.93n {0.40*vdd+10m}
+ 5.39n {0.40*vdd+10m} 5.43n {0.6*vdd} 7.89n {0.6*vdd} 7.93n {0.08*vdd-10m}
+ 10.39n {0.08*vdd-10m} 10.43n {0.6*vdd} 12.89n {0.6*vdd} 12.93n {0.24*vdd})
rctrl_m ctrl_source_m vctrl_m 200
xrise_m ramp_m vctrl_m ib_rise_m rise_m vdd 0 comp
xamp_m ramp_m vref_amp ib_amp_m amp_m vdd 0 comp
xwrise_m rise_m 0 cparasitic c=10f
xwamp_m amp_m 0 cparasitic c=6f
* og and the fall saw trigger on the rise output
xrise_load_m rise_next_m rise_m vdd 0 sg13g2_inv_2
xdut_m amp_m rise_m ck_int_m 0 hit_m miss_m vdd 0 hitdet
xload_m miss_m vdd hit_load

.control
set half = 0.6
set step = 5p

* vectors made before the first analysis live in the const plot and survive each reset
let code_m = 16
let code_run = 0
let peak_m = 0
let offset_in = 0
let offset_out = 2n
let try_offset = 0
let hit_second = 0
let run = 0
let mid_ok = 0
let edge_ok = 0
let power_uw = 0

* miss copy code: the one whose ramp peaks near 0.46 vdd, as a search leaves it, from a ramp
* at code 16
tran $step 5.6n
meas tran peak_16 find v(ramp_m) when v(xsaw_m.reset)=0.12 rise=1 td=5.1n
let code_run = floor(16*0.46*$half*2/peak_16 + 0.5)
if code_run > 31
  let code_run = 31
end
let code_m = code_run
let rest = code_m
let bit4 = floor(rest/16)
let rest = rest - 16*bit4
let bit3 = floor(rest/8)
let rest = rest - 8*bit3
let bit2 = floor(rest/4)
let rest = rest - 4*bit2
let bit1 = floor(rest/2)
let bit0 = rest - 2*bit1
let level4 = bit4*$half*2
let level3 = bit3*$half*2
let level2 = bit2*$half*2
let level1 = bit1*$half*2
let level0 = bit0*$half*2
alter vcode4 dc = $&level4
alter vcode3 dc = $&level3
alter vcode2 dc = $&level2
alter vcode1 dc = $&level1
alter vcode0 dc = $&level0

* threshold: hit after the second ck_int edge reads 1 up to this cmp offset
while run < 12
  let try_offset = (offset_in + offset_out)/2
  alterparam cmp_offset = $&try_offset
  reset
  tran $step 5.09n
  let hit_second = v(hit_t)[length(time) - 1]
  if hit_second gt $half
    let offset_in = try_offset
  else
    let offset_out = try_offset
  end
  let run = run + 1
end

* one more run 50 ps inside the threshold, clear of the sample flop's slow resolution there:
* hit must read 1 after edge 2 and be cleared after edge 3
let try_offset = offset_in - 50p
alterparam cmp_offset = $&try_offset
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

* miss: ramps 1 to 6 are sampled after edges 2 to 7 and read 1.8 ns after each edge
reset
tran $step 17.1n
meas tran miss_r1 find v(miss_m) at=4.59n
meas tran miss_r2 find v(miss_m) at=7.09n
meas tran miss_r3 find v(miss_m) at=9.59n
meas tran miss_r4 find v(miss_m) at=12.09n
meas tran miss_r5 find v(miss_m) at=14.59n
meas tran miss_r6 find v(miss_m) at=17.09n
meas tran edge3 when v(ck_int_m)=$half rise=3
meas tran late_rise when v(rise_m)=$half rise=1 td=4.0n
meas tran miss_sample3 when v(xdut_m.ck_miss)=$half rise=1 td=5.2n
meas tran early_rise when v(rise_m)=$half rise=1 td=7.8n
meas tran clear4_end when v(xdut_m.rise_reset_b)=$half rise=1 td=7.8n
let miss_ok = (miss_r1 lt 0.3) & (miss_r2 lt 0.3) & (miss_r3 gt 0.9) & (miss_r4 lt 0.3) & (miss_r5 gt 0.9) & (miss_r6 lt 0.3)
let miss_delay_ps = (miss_sample3 - edge3)*1e12
let late_margin_ps = (miss_sample3 - late_rise)*1e12
let early_margin_ps = (early_rise - clear4_end)*1e12
echo "code_chg_ignored = $&code_chg_ignored"
echo "code_chg_mid_ramp_ok = $&mid_ok"
echo "code_chg_after_edge_ok = $&edge_ok"
echo "power_uw = $&power_uw"
echo "miss_case_ok = $&miss_ok"
echo "miss_sample_delay_ps = $&miss_delay_ps"
echo "miss_late_margin_ps = $&late_margin_ps"
echo "miss_early_margin_ps = $&early_margin_ps"
echo "miss_ramp_code = $&code_m"
.endc
.end
