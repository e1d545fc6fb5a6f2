div4 testbench
.include header.spice
.include ../spice/ckbuf.spice
.include ../spice/div4.spice
.param per=2.5n release=10.2n
.option method=trap gminsteps=0

* div4 on vdd, everything else on vaux
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* ck_ref, 40 ps edges behind 50 ohm, through an input buffer
vck cks 0 pulse(0 {vdd} 0.5n 40p 40p {per/2-40p} {per})
rck cks ckr 50
xbuf ckr ck vaux 0 ckbuf
xwck ck 0 cparasitic c=10f

* rst from a logic register, released after four cycles
vrst rsts 0 pwl(0 {vdd} {release} {vdd} {release+40p} 0)
rrst rsts rstr 100
xbrst rst rstr vaux 0 sg13g2_buf_1

xdiv ck rst clk_logic vdd 0 div4

* load: the logic clock tree's first kit buf_4 and 20 fF of wire
xwout clk_logic 0 cparasitic c=20f
xlogic tree clk_logic vaux 0 sg13g2_buf_4
xwtree tree 0 cparasitic c=30f

.control
setplot const
let run = 0
while run < 4
  * 400, 200 and 100 MHz with rst released while ck is low, then 400 MHz released while ck is high
  if run = 0
    alterparam per=2.5n
    alterparam release=10.2n
  end
  if run = 1
    alterparam per=5n
    alterparam release=20.2n
  end
  if run = 2
    alterparam per=10n
    alterparam release=40.2n
  end
  if run = 3
    alterparam per=2.5n
    alterparam release=11n
  end
  reset
  let per = 2.5e-9*2^run
  if run = 3
    let per = 2.5e-9
  end
  let stop = 34*per
  tran 2p $&stop 0 10p
  let half = v(vdd)[0]/2

  * output periods: the first rising edge after release, then five more
  let release = 4*per + 0.2e-9
  if run = 3
    let release = 4*per + 1e-9
  end
  meas tran in_reset max v(clk_logic) from=1e-9 to=$&release
  meas tran first when v(clk_logic)=$&half rise=1 td=$&release
  meas tran ck_after when v(ck)=$&half rise=1 td=$&release
  meas tran edge1 when v(clk_logic)=$&half rise=2 td=$&release
  meas tran edge6 when v(clk_logic)=$&half rise=7 td=$&release
  meas tran low1 when v(clk_logic)=$&half fall=1 td=$&edge1
  let period = (edge6 - edge1)/5
  let ratio = period/per
  let duty = (low1 - edge1)/period*100
  let first_cycles = (first - ck_after)/per + 1
  let period_ps = period*1e12
  let in_reset_mv = in_reset*1000

  * each single output period against four input periods
  let k = 2
  let worst = 0
  while k < 7
    meas tran ta when v(clk_logic)=$&half rise=$&k td=$&release
    let k1 = k + 1
    meas tran tb when v(clk_logic)=$&half rise=$&k1 td=$&release
    let error = abs(tb - ta - 4*per)
    if error > worst
      let worst = error
    end
    let k = k + 1
  end
  let worst_ps = worst*1e12

  let t1 = 10*per
  let t2 = 26*per
  meas tran supply avg i(vdd) from=$&t1 to=$&t2
  let power = -supply*v(vdd)[0]*1e6

  if run = 0
    echo "out_period_400_ps = $&period_ps"
    echo "period_ratio_400 = $&ratio"
    echo "period_error_max_400_ps = $&worst_ps"
    echo "duty_400_pct = $&duty"
    echo "first_edge_400_cycles = $&first_cycles"
    echo "out_in_reset_400_mv = $&in_reset_mv"
    echo "power_uw = $&power"
  end
  if run = 1
    echo "out_period_200_ps = $&period_ps"
    echo "period_ratio_200 = $&ratio"
    echo "period_error_max_200_ps = $&worst_ps"
    echo "duty_200_pct = $&duty"
    echo "first_edge_200_cycles = $&first_cycles"
    echo "power_200_uw = $&power"
  end
  if run = 2
    echo "out_period_100_ps = $&period_ps"
    echo "period_ratio_100 = $&ratio"
    echo "period_error_max_100_ps = $&worst_ps"
    echo "duty_100_pct = $&duty"
    echo "first_edge_100_cycles = $&first_cycles"
  end
  if run = 3
    echo "out_period_release_high_ps = $&period_ps"
    echo "first_edge_release_high_cycles = $&first_cycles"
    echo "out_in_reset_release_high_mv = $&in_reset_mv"
  end
  set run_v = "$&run"
  setplot const
  let run = $run_v + 1
end
.endc
.end
