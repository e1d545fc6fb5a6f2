polmux testbench
.include header.spice
.include ../spice/refgen.spice
.include ../spice/ckbuf.spice
.include ../spice/polmux.spice
.include ../spice/saw.spice
.include ../spice/hitdet.spice
.param per=2.5n
.option method=trap gminsteps=0

* ckbuf and polmux on vdd, everything else on vaux
vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* ck_ref 40 ps edges behind 50 ohm, through the input buffer
vck cks 0 pulse(0 {vdd} 0.5n 40p 40p {per/2-40p} {per})
rck cks ckr 50
xbuf ckr ck vdd 0 ckbuf
xwck ck 0 cparasitic c=8f

* select from a logic register: low at 10 periods, high again at 20
vsel sels 0 dc {vdd} pwl(0 {vdd} {10*per+0.3n} {vdd} {10*per+0.34n} 0 {20*per+0.3n} 0 {20*per+0.34n} {vdd})
rsel sels selr 100
xbsel sel selr vaux 0 sg13g2_buf_1

xmux ck sel ck_int hold vdd 0 polmux

* ck_int load: the rise saw, hitdet and wire; hold goes to the rise saw
xref vl vinit vh vref_amp ib_saw1 ib_saw2 vaux vaux vaux vaux vaux vaux vaux 0 refgen
* saw at code 21 from logic registers; its ramp carries two comparator inputs and wire
vcode1 c1 0 dc {vdd}
xc0 code0 c1 vaux 0 sg13g2_buf_1
xc1 code1 0 vaux 0 sg13g2_buf_1
xc2 code2 c1 vaux 0 sg13g2_buf_1
xc3 code3 0 vaux 0 sg13g2_buf_1
xc4 code4 c1 vaux 0 sg13g2_buf_1
xsaw ck_int hold 0 code0 code1 code2 code3 code4 ib_saw1 ramp vaux 0 saw
xwramp ramp 0 cparasitic c=24f
xhit 0 0 ck_int 0 hit miss vaux 0 hitdet
xwint ck_int 0 cparasitic c=15f
xwhold hold 0 cparasitic c=6f

.control
let run = 0
while run < 2
  let per = 2.5e-9*(run + 1)
  if run = 1
    alterparam per=5n
    reset
  end
  let stop = 24*per
  tran 2p $&stop 0 10p
  let half = v(vdd)[0]/2

  * path delays from ck to the rising edge of ck_int, pass path first
  let t1 = 8*per
  meas tran ck_rise when v(ck)=$&half rise=1 td=$&t1
  meas tran int_pass when v(ck_int)=$&half rise=1 td=$&ck_rise
  let t2 = 16*per
  meas tran ck_fall when v(ck)=$&half fall=1 td=$&t2
  meas tran int_inv when v(ck_int)=$&half rise=1 td=$&ck_fall
  let pass_ps = (int_pass - ck_rise)*1e12
  let inv_ps = (int_inv - ck_fall)*1e12
  let diff_ps = inv_ps - pass_ps

  * select falls: the retiming edge, the cut-short old clock, the new clock's first edge
  let t3 = 10*per + 0.3e-9
  meas tran old_edge when v(ck_int)=$&half rise=1 td=$&t3
  meas tran cut when v(ck_int)=$&half fall=1 td=$&old_edge
  meas tran new_edge when v(ck_int)=$&half rise=1 td=$&cut
  meas tran next_edge when v(ck_int)=$&half rise=1 td=$&new_edge
  meas tran hold_on when v(hold)=$&half rise=1 td=$&t3
  meas tran hold_off when v(hold)=$&half fall=1 td=$&hold_on
  meas tran ramp_held find v(ramp) at=$&new_edge
  let step_fall_ps = (new_edge - old_edge - per/2)*1e12
  let period_fall_ps = (next_edge - new_edge)*1e12
  let width_fall_ps = (hold_off - hold_on)*1e12
  let lead_fall_ps = (cut - hold_on)*1e12
  let end_fall_ps = (hold_off - new_edge)*1e12
  let ramp_fall_mv = ramp_held*1000

  * select rises
  let t4 = 20*per + 0.3e-9
  meas tran old_edge when v(ck_int)=$&half rise=1 td=$&t4
  meas tran cut when v(ck_int)=$&half fall=1 td=$&old_edge
  meas tran new_edge when v(ck_int)=$&half rise=1 td=$&cut
  meas tran next_edge when v(ck_int)=$&half rise=1 td=$&new_edge
  meas tran hold_on when v(hold)=$&half rise=1 td=$&t4
  meas tran hold_off when v(hold)=$&half fall=1 td=$&hold_on
  meas tran ramp_held find v(ramp) at=$&new_edge
  let step_rise_ps = (new_edge - old_edge - per/2)*1e12
  let period_rise_ps = (next_edge - new_edge)*1e12
  let width_rise_ps = (hold_off - hold_on)*1e12
  let lead_rise_ps = (cut - hold_on)*1e12
  let end_rise_ps = (hold_off - new_edge)*1e12
  let ramp_rise_mv = ramp_held*1000

  * hold must end after the new edge and inside the saw's own reset pulse (120 ps at slow)
  let at_edge = (end_fall_ps gt 0)*(end_fall_ps lt 120)*(end_rise_ps gt 0)*(end_rise_ps lt 120)

  let t5 = 4*per
  let t6 = 8*per
  meas tran supply avg i(vdd) from=$&t5 to=$&t6
  let power_uw = -supply*v(vdd)[0]*1e6

  if run = 0
    echo "pass_delay_400_ps = $&pass_ps"
    echo "inv_delay_400_ps = $&inv_ps"
    echo "path_diff_400_ps = $&diff_ps"
    echo "step_error_sel_fall_400_ps = $&step_fall_ps"
    echo "step_error_sel_rise_400_ps = $&step_rise_ps"
    echo "new_period_sel_fall_400_ps = $&period_fall_ps"
    echo "new_period_sel_rise_400_ps = $&period_rise_ps"
    echo "hold_width_sel_fall_400_ps = $&width_fall_ps"
    echo "hold_width_sel_rise_400_ps = $&width_rise_ps"
    echo "hold_lead_sel_fall_400_ps = $&lead_fall_ps"
    echo "hold_lead_sel_rise_400_ps = $&lead_rise_ps"
    echo "hold_end_sel_fall_400_ps = $&end_fall_ps"
    echo "hold_end_sel_rise_400_ps = $&end_rise_ps"
    echo "hold_ends_at_edge_400 = $&at_edge"
    echo "ramp_at_new_edge_sel_fall_400_mv = $&ramp_fall_mv"
    echo "ramp_at_new_edge_sel_rise_400_mv = $&ramp_rise_mv"
    echo "ckbuf_polmux_power_400_uw = $&power_uw"
  else
    echo "pass_delay_200_ps = $&pass_ps"
    echo "inv_delay_200_ps = $&inv_ps"
    echo "path_diff_200_ps = $&diff_ps"
    echo "step_error_sel_fall_200_ps = $&step_fall_ps"
    echo "step_error_sel_rise_200_ps = $&step_rise_ps"
    echo "new_period_sel_fall_200_ps = $&period_fall_ps"
    echo "new_period_sel_rise_200_ps = $&period_rise_ps"
    echo "hold_width_sel_fall_200_ps = $&width_fall_ps"
    echo "hold_width_sel_rise_200_ps = $&width_rise_ps"
    echo "hold_lead_sel_fall_200_ps = $&lead_fall_ps"
    echo "hold_lead_sel_rise_200_ps = $&lead_rise_ps"
    echo "hold_end_sel_fall_200_ps = $&end_fall_ps"
    echo "hold_end_sel_rise_200_ps = $&end_rise_ps"
    echo "hold_ends_at_edge_200 = $&at_edge"
    echo "ramp_at_new_edge_sel_fall_200_mv = $&ramp_fall_mv"
    echo "ramp_at_new_edge_sel_rise_200_mv = $&ramp_rise_mv"
    echo "ckbuf_polmux_power_200_uw = $&power_uw"
  end
  let run = run + 1
end
.endc
.end
