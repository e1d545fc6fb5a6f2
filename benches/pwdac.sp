pwdac testbench
.include header.spice
.include ../spice/pwdac.spice
.include ../spice/refgen.spice
.include ../spice/comp.spice
.option method=trap

vdd vdd 0 {vdd}
vdac vdd vdda 0

xdac duty0 duty1 duty2 vpw vdda 0 pwdac

* duty bits from register-like kit buffers, code k applied at k x 300 ns, then 7 to 0 at 2.4 us
vb0 b0 0 pwl(0 0 0.3u 0 0.30005u {vdd} 0.6u {vdd} 0.60005u 0 0.9u 0 0.90005u {vdd} 1.2u {vdd} 1.20005u 0
+ 1.5u 0 1.50005u {vdd} 1.8u {vdd} 1.80005u 0 2.1u 0 2.10005u {vdd} 2.4u {vdd} 2.40005u 0)
vb1 b1 0 pwl(0 0 0.6u 0 0.60005u {vdd} 1.2u {vdd} 1.20005u 0 1.8u 0 1.80005u {vdd} 2.4u {vdd} 2.40005u 0)
vb2 b2 0 pwl(0 0 1.2u 0 1.20005u {vdd} 2.4u {vdd} 2.40005u 0)
rb0 b0 b0r 100
rb1 b1 b1r 100
rb2 b2 b2r 100
xbuf0 duty0 b0r vdd 0 sg13g2_buf_1
xbuf1 duty1 b1r vdd 0 sg13g2_buf_1
xbuf2 duty2 b2r vdd 0 sg13g2_buf_1

* the fall comparator on vpw, biased from refgen as in the loop
xref vl vinit vh vref_amp vdd vdd vdd vdd ib_fall vdd vdd vdd vdd 0 refgen
xfall ramp2 vpw ib_fall vout_fall vdd 0 comp
xifall vout_fall_b vout_fall vdd 0 sg13g2_inv_1
* ramp2 to 0.46 vdd at 400 MHz, disconnected for the code sweep
vramp rampv 0 pulse(0 {0.46*vdd} 0 2.35n 50p 0 2.5n)
rramp rampv ramp2 100
xcw ramp2 0 cparasitic c=20f

.control
op
let vs = v(vdd)
set vsup = $&vs
let power_static_uw = i(vdac)*vs*1e6
echo "power_static_uw = $&power_static_uw"

alter rramp 1e12
tran 0.5n 2.7u
let vs = $vsup

* tap at the end of each code
let taps = unitvec(8)
meas tran vpw0 find v(vpw) at=295n
let taps[0] = vpw0
meas tran vpw1 find v(vpw) at=595n
let taps[1] = vpw1
meas tran vpw2 find v(vpw) at=895n
let taps[2] = vpw2
meas tran vpw3 find v(vpw) at=1195n
let taps[3] = vpw3
meas tran vpw4 find v(vpw) at=1495n
let taps[4] = vpw4
meas tran vpw5 find v(vpw) at=1795n
let taps[5] = vpw5
meas tran vpw6 find v(vpw) at=2095n
let taps[6] = vpw6
meas tran vpw7 find v(vpw) at=2395n
let taps[7] = vpw7
let fracs = taps/vs
let vpw_frac_0 = fracs[0]
echo "vpw_frac_0 = $&vpw_frac_0"
let vpw_frac_1 = fracs[1]
echo "vpw_frac_1 = $&vpw_frac_1"
let vpw_frac_2 = fracs[2]
echo "vpw_frac_2 = $&vpw_frac_2"
let vpw_frac_3 = fracs[3]
echo "vpw_frac_3 = $&vpw_frac_3"
let vpw_frac_4 = fracs[4]
echo "vpw_frac_4 = $&vpw_frac_4"
let vpw_frac_5 = fracs[5]
echo "vpw_frac_5 = $&vpw_frac_5"
let vpw_frac_6 = fracs[6]
echo "vpw_frac_6 = $&vpw_frac_6"
let vpw_frac_7 = fracs[7]
echo "vpw_frac_7 = $&vpw_frac_7"

* steps, against the nominal 0.22/7 of vdd
let steps = fracs[1,7] - fracs[0,6]
let step_min_frac = vecmin(steps)
let step_max_frac = vecmax(steps)
let step_min_mv = step_min_frac*vs*1e3
let step_max_mv = step_max_frac*vs*1e3
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_frac = $&step_min_frac"
echo "step_max_frac = $&step_max_frac"

* settling to 2% of a step, after code 3 to 4 and after 7 to 0
let band = 0.02*(vpw4 - vpw3)
let e34 = abs(v(vpw) - vpw4)
meas tran t34 when e34=$&band fall=last from=1.2u to=1.495u
let settling_ns = (t34 - 1.2u)*1e9
echo "settling_ns = $&settling_ns"
meas tran vend find v(vpw) at=2.695u
let e70 = abs(v(vpw) - vend)
meas tran t70 when e70=$&band fall=last from=2.4u to=2.695u
let settling_full_ns = (t70 - 2.4u)*1e9
echo "settling_full_ns = $&settling_full_ns"

meas tran idac avg i(vdac) from=0 to=2.7u
let power_uw = idac*vs*1e6
echo "power_uw = $&power_uw"

set vpw_zero = $&vpw0

* fall comparator kick on vpw at code 0, ramp connected
alter rramp 100
tran 50p 0.3u
meas tran vk_max max v(vpw) from=0.1u to=0.3u
meas tran vk_min min v(vpw) from=0.1u to=0.3u
meas tran vk_avg avg v(vpw) from=0.1u to=0.3u
let vpw_ripple_mv = (vk_max - vk_min)*1e3
let vpw_shift_mv = (vk_avg - $vpw_zero)*1e3
echo "vpw_ripple_mv = $&vpw_ripple_mv"
echo "vpw_shift_mv = $&vpw_shift_mv"
.endc
.end
