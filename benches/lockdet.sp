lockdet window edges from a running clock, flag hold and synchronisers
.include header.spice
.include ../spice/lockdet.spice
.include ../spice/div4.spice
.option method=trap gminsteps=0
.options noinit

* fb of each copy: offset base + k*slope in reference cycle k, plus o0 to o2 in cycles 0 to 2
.param base_a=0 slope_a=0 o0_a=0 o1_a=0 o2_a=0
.param base_b=0 slope_b=0 o0_b=0 o1_b=0 o2_b=0
* flag and hit stimuli on or off
.param flags=0

vsupply vdd 0 {vdd}
* copy a has its own supply for the power figure
vsupply_a vdd_a 0 {vdd}

* clock drivers: kit inv_2 behind 50 ohm from 40 ps edges; the pin rises near 0.29 ns and
* every 2.5 ns after
.subckt ref_driver out vdd
vsource source 0 pulse({vdd} 0 0.25n 40p 40p 1.21n 2.5n)
rsource source drive 50
xdrive out drive vdd 0 sg13g2_inv_2
.ends

.subckt fb_driver out vdd base=0 slope=0 o0=0 o1=0 o2=0
vsource source 0 pwl(0 {vdd}
+ {0.25n+base+0*slope+o0} {vdd} {0.25n+40p+base+0*slope+o0} 0 {0.25n+1.25n+base+0*slope+o0} 0 {0.25n+1.29n+base+0*slope+o0} {vdd}
+ {2.75n+base+1*slope+o1} {vdd} {2.75n+40p+base+1*slope+o1} 0 {2.75n+1.25n+base+1*slope+o1} 0 {2.75n+1.29n+base+1*slope+o1} {vdd}
+ {5.25n+base+2*slope+o2} {vdd} {5.25n+40p+base+2*slope+o2} 0 {5.25n+1.25n+base+2*slope+o2} 0 {5.25n+1.29n+base+2*slope+o2} {vdd}
+ {7.75n+base+3*slope} {vdd} {7.75n+40p+base+3*slope} 0 {7.75n+1.25n+base+3*slope} 0 {7.75n+1.29n+base+3*slope} {vdd}
+ {10.25n+base+4*slope} {vdd} {10.25n+40p+base+4*slope} 0 {10.25n+1.25n+base+4*slope} 0 {10.25n+1.29n+base+4*slope} {vdd}
+ {12.75n+base+5*slope} {vdd} {12.75n+40p+base+5*slope} 0 {12.75n+1.25n+base+5*slope} 0 {12.75n+1.29n+base+5*slope} {vdd}
+ {15.25n+base+6*slope} {vdd} {15.25n+40p+base+6*slope} 0 {15.25n+1.25n+base+6*slope} 0 {15.25n+1.29n+base+6*slope} {vdd}
+ {17.75n+base+7*slope} {vdd} {17.75n+40p+base+7*slope} 0 {17.75n+1.25n+base+7*slope} 0 {17.75n+1.29n+base+7*slope} {vdd}
+ {20.25n+base+8*slope} {vdd} {20.25n+40p+base+8*slope} 0 {20.25n+1.25n+base+8*slope} 0 {20.25n+1.29n+base+8*slope} {vdd}
+ {22.75n+base+9*slope} {vdd} {22.75n+40p+base+9*slope} 0 {22.75n+1.25n+base+9*slope} 0 {22.75n+1.29n+base+9*slope} {vdd}
+ {25.25n+base+10*slope} {vdd} {25.25n+40p+base+10*slope} 0 {25.25n+1.25n+base+10*slope} 0 {25.25n+1.29n+base+10*slope} {vdd}
+ {27.75n+base+11*slope} {vdd} {27.75n+40p+base+11*slope} 0 {27.75n+1.25n+base+11*slope} 0 {27.75n+1.29n+base+11*slope} {vdd}
+ {30.25n+base+12*slope} {vdd} {30.25n+40p+base+12*slope} 0 {30.25n+1.25n+base+12*slope} 0 {30.25n+1.29n+base+12*slope} {vdd}
+ {32.75n+base+13*slope} {vdd} {32.75n+40p+base+13*slope} 0 {32.75n+1.25n+base+13*slope} 0 {32.75n+1.29n+base+13*slope} {vdd}
+ {35.25n+base+14*slope} {vdd} {35.25n+40p+base+14*slope} 0 {35.25n+1.25n+base+14*slope} 0 {35.25n+1.29n+base+14*slope} {vdd}
+ {37.75n+base+15*slope} {vdd} {37.75n+40p+base+15*slope} 0 {37.75n+1.25n+base+15*slope} 0 {37.75n+1.29n+base+15*slope} {vdd}
+ {40.25n+base+16*slope} {vdd} {40.25n+40p+base+16*slope} 0 {40.25n+1.25n+base+16*slope} 0 {40.25n+1.29n+base+16*slope} {vdd}
+ {42.75n+base+17*slope} {vdd} {42.75n+40p+base+17*slope} 0 {42.75n+1.25n+base+17*slope} 0 {42.75n+1.29n+base+17*slope} {vdd}
+ {45.25n+base+18*slope} {vdd} {45.25n+40p+base+18*slope} 0 {45.25n+1.25n+base+18*slope} 0 {45.25n+1.29n+base+18*slope} {vdd})
rsource source drive 50
xdrive out drive vdd 0 sg13g2_inv_2
.ends

* flag driver: high from the reference rising edge of cycle first to the next one, and again
* from cycle first + 6, through a kit inv_1 behind 50 ohm
.subckt flag_driver out vdd first=3 on=0
vsource source 0 pwl(0 {vdd} {0.25n+first*2.5n} {vdd} {0.29n+first*2.5n} {vdd-on*vdd}
+ {2.75n+first*2.5n} {vdd-on*vdd} {2.79n+first*2.5n} {vdd}
+ {15.25n+first*2.5n} {vdd} {15.29n+first*2.5n} {vdd-on*vdd}
+ {17.75n+first*2.5n} {vdd-on*vdd} {17.79n+first*2.5n} {vdd})
rsource source drive 50
xdrive out drive vdd 0 sg13g2_inv_1
.ends

* hit rises once, at the reference rising edge of cycle 7
vhit hit_source 0 pwl(0 {vdd} 17.75n {vdd} 17.79n {vdd-flags*vdd})
rhit hit_source hit_drive 50
xhitdrv hit hit_drive vdd 0 sg13g2_inv_1

* logic clock: div4 on its own copy of the reference driver, rst from a kit buf_1 released
* before the first reference edge, into the logic's kit buf_4 and 20 fF of wire
xrefdiv ref_div vdd ref_driver
vrst rst_source 0 pwl(0 {vdd} 0.1n {vdd} 0.14n 0)
rrst rst_source rst_drive 50
xrstdrv rst rst_drive vdd 0 sg13g2_buf_1
xdiv ref_div rst clk_logic vdd 0 div4
xlogicbuf clk_core clk_logic vdd 0 sg13g2_buf_4
xwclk clk_logic 0 cparasitic c=20f

* two copies, each with its own clock pair. the flags are high in cycles 3 to 6 and six
* cycles later, so that each meets every phase of the four against clk_logic on one copy
xref_a ref_a vdd ref_driver
xfb_a fb_a vdd fb_driver base={base_a} slope={slope_a} o0={o0_a} o1={o1_a} o2={o2_a}
xmax_a max_a vdd flag_driver first=3 on={flags}
xmin_a min_a vdd flag_driver first=4 on={flags}
xmiss_a miss_a vdd flag_driver first=5 on={flags}
xdut_a ref_a fb_a hit max_a min_a miss_a clk_logic early_a late_a hit_s_a max_s_a min_s_a miss_s_a vdd_a 0 lockdet

xref_b ref_b vdd ref_driver
xfb_b fb_b vdd fb_driver base={base_b} slope={slope_b} o0={o0_b} o1={o1_b} o2={o2_b}
xmax_b max_b vdd flag_driver first=4 on={flags}
xmin_b min_b vdd flag_driver first=5 on={flags}
xmiss_b miss_b vdd flag_driver first=6 on={flags}
xdut_b ref_b fb_b hit max_b min_b miss_b clk_logic early_b late_b hit_s_b max_s_b min_s_b miss_s_b vdd 0 lockdet

* loads: the held flags into kit flops of the logic on its clock, the other outputs into a
* kit inv_1, about a flop's d input
xsample_max_s_a logic_max_s_a clk_core max_s_a vdd vdd 0 sg13g2_dfrbpq_1
xsample_min_s_a logic_min_s_a clk_core min_s_a vdd vdd 0 sg13g2_dfrbpq_1
xsample_miss_s_a logic_miss_s_a clk_core miss_s_a vdd vdd 0 sg13g2_dfrbpq_1
xload_early_a load_early_a early_a vdd 0 sg13g2_inv_1
xload_late_a load_late_a late_a vdd 0 sg13g2_inv_1
xload_hit_s_a load_hit_s_a hit_s_a vdd 0 sg13g2_inv_1
xsample_max_s_b logic_max_s_b clk_core max_s_b vdd vdd 0 sg13g2_dfrbpq_1
xsample_min_s_b logic_min_s_b clk_core min_s_b vdd vdd 0 sg13g2_dfrbpq_1
xsample_miss_s_b logic_miss_s_b clk_core miss_s_b vdd vdd 0 sg13g2_dfrbpq_1
xload_early_b load_early_b early_b vdd 0 sg13g2_inv_1
xload_late_b load_late_b late_b vdd 0 sg13g2_inv_1
xload_hit_s_b load_hit_s_b hit_s_b vdd 0 sg13g2_inv_1

.control
set half = 0.6

* vectors made before the first analysis live in the const plot and survive each reset
let bits = vector(76)
let in_a = 0
let in_b = 0
let in_c = 0
let in_d = 0
let out_a = 0
let out_b = 0
let out_c = 0
let out_d = 0
let changes = 0
let sweep_ok = 1
let index = 0
let at = 0
let run = 0
let try_a = 0
let try_b = 0
let try_c = 0
let try_d = 0
let counts = 0*vector(6)
let edge = 0
let sync_rises = vector(17)
let clock_edges = vector(8)
let margin = 1
let gap = 0
let retime_ok = 1

* window=0 runs the sweep and its checks, window=1 bisects the window's edges; ngspice -D
* sets it, so that the two parts run as two benches side by side
if $window eq 0
  * sweeps from a running clock, the ck_fb edge 10 ps further each cycle: copy a from -80 to
  * +80 ps (early from set, then late from clear), copy b from +80 to -80 ps (late from set,
  * then early from clear). cycle 0 starts from the operating point and is not used; the retimed
  * flags are read 0.1 ns before the next ck_ref edge. the flags, hit and clk_logic run along
  alterparam base_a = -90p
  alterparam slope_a = 10p
  alterparam base_b = 90p
  alterparam slope_b = -10p
  alterparam flags = 1
  reset
  tran 10p 46.5n
  echo "cycle offset_a early_a late_a offset_b early_b late_b"
  let index = 1
  while index < 18
    let at = 0.19n + (index + 1)*2.5n
    meas tran flag_ea find v(early_a) at=$&at
    meas tran flag_la find v(late_a) at=$&at
    meas tran flag_eb find v(early_b) at=$&at
    meas tran flag_lb find v(late_b) at=$&at
    let bits[index] = flag_ea gt $half
    let bits[19 + index] = flag_la gt $half
    let bits[38 + index] = flag_lb gt $half
    let bits[57 + index] = flag_eb gt $half
    let offset_a = -90 + 10*index
    let offset_b = 90 - 10*index
    let bit_ea = bits[index]
    let bit_la = bits[19 + index]
    let bit_eb = bits[57 + index]
    let bit_lb = bits[38 + index]
    echo "$&index $&offset_a $&bit_ea $&bit_la $&offset_b $&bit_eb $&bit_lb"
    let index = index + 1
  end

  * retimed outputs: (1, 0) with fb 60 ps early, (0, 1) 60 ps late and (0, 0) on time
  let retime_ok = bits[3] & (bits[22] eq 0) & bits[41] & (bits[60] eq 0) & (bits[9] eq 0) & (bits[28] eq 0) & (bits[47] eq 0) & (bits[66] eq 0)
  echo "outputs_retimed_ok = $&retime_ok"

  * each flag must start in its state and leave it exactly once, in its own half of the sweep;
  * the offsets on each side of the change bracket the edge of that state
  let in_a = -80p
  let out_a = -80p
  let in_b = 0
  let out_b = 0
  let in_c = 80p
  let out_c = 80p
  let in_d = 0
  let out_d = 0
  let sweep_ok = bits[1] & (bits[20] eq 0) & bits[39] & (bits[58] eq 0)
  let scan = 0
  while scan < 4
    let changes = 0
    let index = 2
    while index < 18
      let offset = -90p + 10p*index
      if scan ge 2
        let offset = 90p - 10p*index
      end
      if bits[19*scan + index] ne bits[19*scan + index - 1]
        let changes = changes + 1
        if scan eq 0
          let in_a = offset - 10p
          let out_a = offset
        end
        if scan eq 1
          let in_d = offset - 10p
          let out_d = offset
        end
        if scan eq 2
          let in_c = offset + 10p
          let out_c = offset
        end
        if scan eq 3
          let in_b = offset + 10p
          let out_b = offset
        end
      end
      let index = index + 1
    end
    let sweep_ok = sweep_ok & (changes eq 1)
    let scan = scan + 1
  end
  let sweep_ok = sweep_ok & (in_a lt 0) & (out_a le 0) & (in_d ge 0) & (out_d gt 0) & (in_c gt 0) & (out_c ge 0) & (in_b le 0) & (out_b lt 0)
  echo "sweep_monotonic = $&sweep_ok"

  * hit_s must change once, on the second falling ref edge after its input
  meas tran hit_before find v(hit_s_a) at=17.7n
  meas tran hit_after find v(hit_s_a) at=46.4n
  meas tran hit_pin when v(hit)=$half rise=1
  meas tran hit_out when v(hit_s_a)=$half rise=1
  meas tran hit_out_last when v(hit_s_a)=$half rise=last
  let sync_latency_cycles = (hit_out - hit_pin)/2.5n
  let sync_ok = (hit_before lt 0.3) & (hit_after gt 0.9) & (abs(hit_out_last - hit_out) lt 1p) & (sync_latency_cycles gt 1) & (sync_latency_cycles lt 2.5)
  echo "sync_latency_cycles = $&sync_latency_cycles"
  echo "sync_follow_ok = $&sync_ok"

  * the logic's samples of max_s, min_s and miss_s, read 0.4 ns after each of the first five
  * logic clock edges: each pulse of a flag must be seen in exactly one sample
  let edge = 1
  while edge < 6
    meas tran logic_edge when v(clk_core)=$half rise=$&edge
    let at = logic_edge + 0.4n
    meas tran s_max_a find v(logic_max_s_a) at=$&at
    meas tran s_min_a find v(logic_min_s_a) at=$&at
    meas tran s_miss_a find v(logic_miss_s_a) at=$&at
    meas tran s_max_b find v(logic_max_s_b) at=$&at
    meas tran s_min_b find v(logic_min_s_b) at=$&at
    meas tran s_miss_b find v(logic_miss_s_b) at=$&at
    let counts[0] = counts[0] + (s_max_a gt $half)
    let counts[1] = counts[1] + (s_min_a gt $half)
    let counts[2] = counts[2] + (s_miss_a gt $half)
    let counts[3] = counts[3] + (s_max_b gt $half)
    let counts[4] = counts[4] + (s_min_b gt $half)
    let counts[5] = counts[5] + (s_miss_b gt $half)
    let edge = edge + 1
  end
  let flag_hold_cases = 0
  let index = 0
  while index < 6
    let flag_hold_cases = flag_hold_cases + 2*(counts[index] eq 2)
    let index = index + 1
  end
  echo "logic samples high, max min miss of a then b: $&counts"
  echo "flag_hold_cases = $&flag_hold_cases"

  * clk_logic edges against the rising edges of the sync clock that samples it
  let index = 0
  while index < 17
    let number = index + 1
    meas tran sync_rise when v(xdut_a.sync_clock)=$half rise=$&number
    let sync_rises[index] = sync_rise
    let index = index + 1
  end
  let index = 0
  while index < 4
    let number = index + 1
    meas tran clock_rise when v(clk_logic)=$half rise=$&number
    meas tran clock_fall when v(clk_logic)=$half fall=$&number
    let clock_edges[2*index] = clock_rise
    let clock_edges[2*index + 1] = clock_fall
    let index = index + 1
  end
  let index = 0
  while index < 8
    let number = 0
    while number < 17
      let gap = abs(clock_edges[index] - sync_rises[number])
      if gap lt margin
        let margin = gap
      end
      let number = number + 1
    end
    let index = index + 1
  end
  let clk_logic_margin_ps = margin*1e12
  echo "clk_logic_margin_ps = $&clk_logic_margin_ps"

  * copy a over two whole ref cycles before its first flag pulse, fb 80 and 70 ps early
  let supply_power = -v(vdd_a)*i(vsupply_a)
  meas tran power_avg avg supply_power from=2.79n to=7.79n
  let power_uw = power_avg*1e6
  echo "power_uw = $&power_uw"
else
  * each edge bisected six times inside 0 to 40 ps on its side, from a running clock: cycle 0 at
  * -80 ps (copy a) or +80 ps (copy b) sets that copy's first flag and clears the other, cycle 1
  * tries the first flag's edge from set and cycle 2 the other flag's edge from clear. the other
  * flag stays clear through cycle 1, whose offset lies beyond its edge on the clear side. an
  * edge outside its 40 ps ends at that end, outside the 15 to 30 ps band
  let in_a = -40p
  let out_a = 0
  let in_b = 0
  let out_b = -40p
  let in_c = 40p
  let out_c = 0
  let in_d = 0
  let out_d = 40p
  alterparam base_a = 0
  alterparam slope_a = 0
  alterparam base_b = 0
  alterparam slope_b = 0
  alterparam flags = 0
  alterparam o0_a = -80p
  alterparam o0_b = 80p
  let run = 0
  while run < 6
    let try_a = (in_a + out_a)/2
    let try_b = (in_b + out_b)/2
    let try_c = (in_c + out_c)/2
    let try_d = (in_d + out_d)/2
    alterparam o1_a = $&try_a
    alterparam o2_a = $&try_d
    alterparam o1_b = $&try_c
    alterparam o2_b = $&try_b
    reset
    tran 10p 7.8n
    meas tran flag_ea find v(early_a) at=5.19n
    meas tran flag_lb find v(late_b) at=5.19n
    meas tran flag_la find v(late_a) at=7.69n
    meas tran flag_eb find v(early_b) at=7.69n
    if flag_ea gt $half
      let in_a = try_a
    else
      let out_a = try_a
    end
    if flag_lb gt $half
      let in_c = try_c
    else
      let out_c = try_c
    end
    if flag_la gt $half
      let out_d = try_d
    else
      let in_d = try_d
    end
    if flag_eb gt $half
      let out_b = try_b
    else
      let in_b = try_b
    end
    let run = run + 1
  end

  * the pins lag the sources by the same driver delay; take each trial's pin offset
  meas tran ref_a_rise1 when v(ref_a)=$half rise=2
  meas tran fb_a_rise1 when v(fb_a)=$half rise=2
  meas tran ref_a_rise2 when v(ref_a)=$half rise=3
  meas tran fb_a_rise2 when v(fb_a)=$half rise=3
  meas tran ref_b_rise1 when v(ref_b)=$half rise=2
  meas tran fb_b_rise1 when v(fb_b)=$half rise=2
  meas tran ref_b_rise2 when v(ref_b)=$half rise=3
  meas tran fb_b_rise2 when v(fb_b)=$half rise=3
  let edge_early_from_set_ps = ((in_a + out_a)/2 + fb_a_rise1 - ref_a_rise1 - try_a)*1e12
  let edge_late_from_clear_ps = ((in_d + out_d)/2 + fb_a_rise2 - ref_a_rise2 - try_d)*1e12
  let edge_late_from_set_ps = ((in_c + out_c)/2 + fb_b_rise1 - ref_b_rise1 - try_c)*1e12
  let edge_early_from_clear_ps = ((in_b + out_b)/2 + fb_b_rise2 - ref_b_rise2 - try_b)*1e12
  echo "edge_early_from_set_ps = $&edge_early_from_set_ps"
  echo "edge_early_from_clear_ps = $&edge_early_from_clear_ps"
  echo "edge_late_from_set_ps = $&edge_late_from_set_ps"
  echo "edge_late_from_clear_ps = $&edge_late_from_clear_ps"

  * of the two states, the edge farther from the middle of the 15 to 30 ps band
  let edge_early_ps = edge_early_from_set_ps
  if abs(edge_early_from_clear_ps + 22.5) gt abs(edge_early_from_set_ps + 22.5)
    let edge_early_ps = edge_early_from_clear_ps
  end
  let edge_late_ps = edge_late_from_set_ps
  if abs(edge_late_from_clear_ps - 22.5) gt abs(edge_late_from_set_ps - 22.5)
    let edge_late_ps = edge_late_from_clear_ps
  end
  let window_centre_ps = (edge_early_ps + edge_late_ps)/2
  let hysteresis_ps = abs(edge_early_from_set_ps - edge_early_from_clear_ps)
  if abs(edge_late_from_set_ps - edge_late_from_clear_ps) gt hysteresis_ps
    let hysteresis_ps = abs(edge_late_from_set_ps - edge_late_from_clear_ps)
  end
  echo "edge_early_ps = $&edge_early_ps"
  echo "edge_late_ps = $&edge_late_ps"
  echo "window_centre_ps = $&window_centre_ps"
  echo "window_hysteresis_ps = $&hysteresis_ps"
end
.endc
.end
