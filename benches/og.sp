og testbench
.include header.spice
.include ../spice/saw.spice
.include ../spice/og.spice
.param per=2.5n high_a=1.25n high_b=1.25n high_c=1.25n release=3n
.option method=trap gminsteps=0

* og on vdd, everything else on vaux
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* comparator outputs, 40 ps edges behind 100 ohm into a kit buf_2 (the comparators end in an inv_2)
vrise rises 0 pulse(0 {vdd} 0.5n 40p 40p 1n {per})
rrise rises riser 100
xbrise rise riser vaux 0 sg13g2_buf_2
* rise-to-fall spacing high_a in cycles 0 to 4, high_b in 5 to 7 and high_c from 8 on
vfall falls 0 pwl(0 0
+ {0.5n+high_a} 0 {0.5n+high_a+40p} {vdd} {0.5n+high_a+1.04n} {vdd} {0.5n+high_a+1.08n} 0
+ {3n+high_a} 0 {3n+high_a+40p} {vdd} {3n+high_a+1.04n} {vdd} {3n+high_a+1.08n} 0
+ {5.5n+high_a} 0 {5.5n+high_a+40p} {vdd} {5.5n+high_a+1.04n} {vdd} {5.5n+high_a+1.08n} 0
+ {8n+high_a} 0 {8n+high_a+40p} {vdd} {8n+high_a+1.04n} {vdd} {8n+high_a+1.08n} 0
+ {10.5n+high_a} 0 {10.5n+high_a+40p} {vdd} {10.5n+high_a+1.04n} {vdd} {10.5n+high_a+1.08n} 0
+ {13n+high_b} 0 {13n+high_b+40p} {vdd} {13n+high_b+1.04n} {vdd} {13n+high_b+1.08n} 0
+ {15.5n+high_b} 0 {15.5n+high_b+40p} {vdd} {15.5n+high_b+1.04n} {vdd} {15.5n+high_b+1.08n} 0
+ {18n+high_b} 0 {18n+high_b+40p} {vdd} {18n+high_b+1.04n} {vdd} {18n+high_b+1.08n} 0
+ {20.5n+high_c} 0 {20.5n+high_c+40p} {vdd} {20.5n+high_c+1.04n} {vdd} {20.5n+high_c+1.08n} 0
+ {23n+high_c} 0 {23n+high_c+40p} {vdd} {23n+high_c+1.04n} {vdd} {23n+high_c+1.08n} 0
+ {25.5n+high_c} 0 {25.5n+high_c+40p} {vdd} {25.5n+high_c+1.04n} {vdd} {25.5n+high_c+1.08n} 0
+ {28n+high_c} 0 {28n+high_c+40p} {vdd} {28n+high_c+1.04n} {vdd} {28n+high_c+1.08n} 0
+ {30.5n+high_c} 0 {30.5n+high_c+40p} {vdd} {30.5n+high_c+1.04n} {vdd} {30.5n+high_c+1.08n} 0
+ {33n+high_c} 0 {33n+high_c+40p} {vdd} {33n+high_c+1.04n} {vdd} {33n+high_c+1.08n} 0
+ {35.5n+high_c} 0 {35.5n+high_c+40p} {vdd} {35.5n+high_c+1.04n} {vdd} {35.5n+high_c+1.08n} 0
+ {38n+high_c} 0 {38n+high_c+40p} {vdd} {38n+high_c+1.04n} {vdd} {38n+high_c+1.08n} 0
+ {40.5n+high_c} 0 {40.5n+high_c+40p} {vdd} {40.5n+high_c+1.04n} {vdd} {40.5n+high_c+1.08n} 0
+ {43n+high_c} 0 {43n+high_c+40p} {vdd} {43n+high_c+1.04n} {vdd} {43n+high_c+1.08n} 0
+ {45.5n+high_c} 0 {45.5n+high_c+40p} {vdd} {45.5n+high_c+1.04n} {vdd} {45.5n+high_c+1.08n} 0
+ {48n+high_c} 0 {48n+high_c+40p} {vdd} {48n+high_c+1.04n} {vdd} {48n+high_c+1.08n} 0
+ {50.5n+high_c} 0 {50.5n+high_c+40p} {vdd} {50.5n+high_c+1.04n} {vdd} {50.5n+high_c+1.08n} 0
+ {53n+high_c} 0 {53n+high_c+40p} {vdd} {53n+high_c+1.04n} {vdd} {53n+high_c+1.08n} 0
+ {55.5n+high_c} 0 {55.5n+high_c+40p} {vdd} {55.5n+high_c+1.04n} {vdd} {55.5n+high_c+1.08n} 0
+ {58n+high_c} 0 {58n+high_c+40p} {vdd} {58n+high_c+1.04n} {vdd} {58n+high_c+1.08n} 0)
rfall falls fallr 100
xbfall fall fallr vaux 0 sg13g2_buf_2

* rise also triggers the fall saw; its bias is tied off, only the trig input matters here
xsaw rise 0 0 0 0 0 0 0 vaux ramp2 vaux 0 saw
xwrise rise 0 cparasitic c=10f
xwfall fall 0 cparasitic c=6f

* rst from a logic register, released at the time given by release
vrst rsts 0 pulse({vdd} 0 {release} 40p 40p 1u 2u)
rrst rsts rstr 100
xbrst rst rstr vaux 0 sg13g2_buf_1

xog rise fall rst out vdd 0 og

* dll_out load: the tree replica's first kit buf_8 and 30 fF of wire
xwout out 0 cparasitic c=30f
xtree tree out vaux 0 sg13g2_buf_8
xwtree tree 0 cparasitic c=50f

.control
* clock to out at rise-to-fall spacings of 50, 24 and 69.5 percent of the cycle, each read at
* the rise input edge two cycles after rst is released or the spacing changes
let per = 2.5e-9
alterparam high_b=0.6n
alterparam high_c=1.7375n
reset
tran 2p 28.3n 0 5p
let half = v(vdd)[0]/2
let spacing = 0
while spacing < 3
  let t1 = 0.5e-9 + 3*per - 0.2e-9
  if spacing = 1
    let t1 = 0.5e-9 + 7*per - 0.2e-9
  end
  if spacing = 2
    let t1 = 0.5e-9 + 10*per - 0.2e-9
  end
  meas tran rise_in when v(rise)=$&half rise=1 td=$&t1
  meas tran out_rise when v(out)=$&half rise=1 td=$&t1
  meas tran fall_in when v(fall)=$&half rise=1 td=$&rise_in
  meas tran out_fall when v(out)=$&half fall=1 td=$&out_rise
  let delay_rise = (out_rise - rise_in)*1e12
  let delay_fall = (out_fall - fall_in)*1e12
  let asym = delay_fall - delay_rise
  let high_time = (out_fall - out_rise)*1e12
  if spacing = 0
    meas tran supply avg i(vdd) from=$&t1 to=12.5e-9
    let power = -supply*v(vdd)[0]*1e6
    echo "delay_rise_ps = $&delay_rise"
    echo "delay_fall_ps = $&delay_fall"
    echo "asym_ps = $&asym"
    echo "high_time_ps = $&high_time"
    echo "power_uw = $&power"
  end
  if spacing = 1
    echo "asym_short_ps = $&asym"
    echo "high_time_short_ps = $&high_time"
  end
  if spacing = 2
    meas tran clear_end when v(xog.clear_n)=$&half rise=1 td=$&fall_in
    meas tran next_rise when v(rise)=$&half rise=1 td=$&fall_in
    let margin = (next_rise - clear_end)*1e12
    echo "asym_long_ps = $&asym"
    echo "clear_to_next_rise_long_ps = $&margin"
    echo "high_time_long_ps = $&high_time"
  end
  let spacing = spacing + 1
end
setplot const
alterparam high_b=1.25n
alterparam high_c=1.25n

* rst released at eight phases, (phase + 1/2)/8 of a cycle after a rise input edge
let high = 1.25e-9
let phase = 0
let runts = 0
let pulses_min = 100
let pulses_max = -1
set by_phase = ""
let width_min = 1
let width_max = 0
while phase < 8
  let release = 0.5e-9 + 2*per + (phase + 0.5)*per/8
  alterparam release=$&release
  reset
  let stop = release + 20*per + 1.5e-9
  tran 5p $&stop 0 20p
  let half = v(vdd)[0]/2

  * every dll_out pulse that starts within 20 cycles of the release.
  * the rising edges are counted on the samples, so that a missing pulse lowers the count
  * instead of failing a measure
  let limit = release + 20*per
  let above = v(out) gt half
  let last = length(above) - 1
  let rising = (above[1,last] gt above[0,last-1]) and (time[1,last] gt release) and (time[1,last] lt limit)
  let count = floor(mean(rising)*length(rising) + 0.5)
  let bad = 0
  let narrow = 1
  let wide = 0
  let edge = 1
  while edge <= count
    meas tran up when v(out)=$&half rise=$&edge td=$&release
    meas tran down when v(out)=$&half fall=1 td=$&up
    let width = down - up
    if width < high/2
      let bad = bad + 1
    end
    if width < narrow
      let narrow = width
    end
    if width > wide
      let wide = width
    end
    let edge = edge + 1
  end
  set bad_v = "$&bad"
  set narrow_v = "$&narrow"
  set wide_v = "$&wide"
  set count_v = "$&count"
  set phase_v = "$&phase"
  setplot const
  let runts = runts + $bad_v
  if $count_v < pulses_min
    let pulses_min = $count_v
  end
  if $count_v > pulses_max
    let pulses_max = $count_v
  end
  set by_phase = "$by_phase $bad_v/$count_v"
  if $narrow_v < width_min
    let width_min = $narrow_v
  end
  if $wide_v > width_max
    let width_max = $wide_v
  end
  let phase = $phase_v
  let phase = phase + 1
end
let width_min_ps = width_min*1e12
let width_max_ps = width_max*1e12
echo "runts/pulses at each release phase:$by_phase"
echo "runt_count = $&runts"
echo "pulses_per_window_min = $&pulses_min"
echo "pulses_per_window_max = $&pulses_max"
echo "width_min_ps = $&width_min_ps"
echo "width_max_ps = $&width_max_ps"
.endc
.end
