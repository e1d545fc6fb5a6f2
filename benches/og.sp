og testbench
.include header.spice
.include ../spice/saw.spice
.include ../spice/og.spice
.param per=2.5n high=1.25n release=5.5n
.option method=trap gminsteps=0

* og on vdd, everything else on vaux
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* comparator outputs, 40 ps edges behind 100 ohm into a kit buf_2 (the comparators end in an inv_2)
vrise rises 0 pulse(0 {vdd} 0.5n 40p 40p 1n {per})
rrise rises riser 100
xbrise rise riser vaux 0 sg13g2_buf_2
vfall falls 0 pulse(0 {vdd} {0.5n+high} 40p 40p 1n {per})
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
* clock to out at rise-to-fall spacings of 24, 50 and 69.5 percent of the cycle
setplot const
let per = 2.5e-9
let spacing = 0
while spacing < 3
  if spacing = 0
    alterparam high=1.25n
  end
  if spacing = 1
    alterparam high=0.6n
  end
  if spacing = 2
    alterparam high=1.7375n
  end
  reset
  tran 2p 30n 0 5p
  let half = v(vdd)[0]/2
  let t1 = 0.5e-9 + 10*per - 0.2e-9
  meas tran rise_in when v(rise)=$&half rise=1 td=$&t1
  meas tran out_rise when v(out)=$&half rise=1 td=$&t1
  meas tran fall_in when v(fall)=$&half rise=1 td=$&rise_in
  meas tran out_fall when v(out)=$&half fall=1 td=$&out_rise
  meas tran supply avg i(vdd) from=$&t1 to=30e-9
  let delay_rise = (out_rise - rise_in)*1e12
  let delay_fall = (out_fall - fall_in)*1e12
  let asym = delay_fall - delay_rise
  let high_time = (out_fall - out_rise)*1e12
  let power = -supply*v(vdd)[0]*1e6
  if spacing = 0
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
  set spacing_v = "$&spacing"
  setplot const
  let spacing = $spacing_v + 1
end
alterparam high=1.25n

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
  let stop = release + 21*per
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
