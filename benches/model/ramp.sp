model characterisation: ramp slope per code and band, and clipping
.include header.spice
.include cells.spice
.option method=trap
* ngspice's own order of gmin and then source stepping: source stepping alone failed at slow
* and -40 degC once the saw's unit moved to ibias/4.5, where gmin stepping converges

vdd vdd 0 {vdd}
vaux vaux 0 {vdd}

* references and bias sinks on vaux, each comparator on a two-unit sink as in the top level
*> xrefa refgen vl=vl vinit=vinit vh=vh vref_amp=vref_amp ib_saw1=ib_saw_a ib_saw2=ib_saw_b ib_cp=ib_saw_c ib_rise=ib_rise_a ib_fall=ib_rise_b ib_amp=ib_amp_a ib_hi=vaux ib_lo=vaux vdd=vaux vss=0
*> xrefb refgen vl=vl_b vinit=vinit_b vh=vh_b vref_amp=vref_b ib_saw1=vaux ib_saw2=vaux ib_cp=vaux ib_rise=ib_rise_c ib_fall=ib_amp_b ib_amp=ib_amp_c ib_hi=vaux ib_lo=vaux vdd=vaux vss=0

* ck_int stand-ins: 40 ps edges behind 50 ohm into a kit buffer, one per ramp, with the ck_int
* wire; the ramp at code 31 first runs for two periods to show its clipping
vtrig trig_src 0 pulse(0 {vdd} 0.5n 40p 40p {high} {period})
rtrig trig_src trig_r 50
xtrig_a trig_a trig_r vaux 0 sg13g2_buf_4
{trig_b_source}
rtrig_b trig_b_src trig_b_r 50
xtrig_b trig_b trig_b_r vaux 0 sg13g2_buf_4
xtrig_c trig_c trig_r vaux 0 sg13g2_buf_4
xwtrig_a trig_a 0 cparasitic c=15f
xwtrig_b trig_b 0 cparasitic c=15f
xwtrig_c trig_c 0 cparasitic c=15f

* hold high at the start, so the ramps start from ground with their sources settled
vhold hold_src 0 pwl(0 {vdd} 0.3n {vdd} 0.34n 0)
xhold hold hold_src vaux 0 sg13g2_buf_1

* threshold of the rise comparators on ramps a and c, in place of vctrl and its filter
vthr thr_src 0 {threshold}
rthr thr_src thr 20
xwthr thr 0 cparasitic c=12f

* code and band bits from kit tie cells
{code_ties}

* three ramps, each loaded by a rise and an amp comparator as in the loop
*> xsaw_a saw trig=trig_a hold=hold code0=a0 code1=a1 code2=a2 code3=a3 code4=a4 band=aband ibias=ib_saw_a ramp=ramp_a vdd=vdd vss=0
*> xrise_a comp inp=ramp_a inn=thr ibias=ib_rise_a out=rise_a vdd=vaux vss=0
*> xamp_a comp inp=ramp_a inn=vref_amp ibias=ib_amp_a out=amp_a vdd=vaux vss=0
xwramp_a ramp_a 0 cparasitic c=4f
xlrise_a rise_a_next rise_a vaux 0 sg13g2_inv_2
xlamp_a amp_a_next amp_a vaux 0 sg13g2_inv_1

*> xsaw_b saw trig=trig_b hold=hold code0=b0 code1=b1 code2=b2 code3=b3 code4=b4 band=bband ibias=ib_saw_b ramp=ramp_b vdd=vdd vss=0
*> xrise_b comp inp=ramp_b inn=vinit ibias=ib_rise_b out=rise_b vdd=vaux vss=0
*> xamp_b comp inp=ramp_b inn=vref_amp ibias=ib_amp_b out=amp_b vdd=vaux vss=0
xwramp_b ramp_b 0 cparasitic c=4f
xlrise_b rise_b_next rise_b vaux 0 sg13g2_inv_2
xlamp_b amp_b_next amp_b vaux 0 sg13g2_inv_1

*> xsaw_c saw trig=trig_c hold=hold code0=c0 code1=c1 code2=c2 code3=c3 code4=c4 band=cband ibias=ib_saw_c ramp=ramp_c vdd=vdd vss=0
*> xrise_c comp inp=ramp_c inn=thr ibias=ib_rise_c out=rise_c vdd=vaux vss=0
*> xamp_c comp inp=ramp_c inn=vref_amp ibias=ib_amp_c out=amp_c vdd=vaux vss=0
xwramp_c ramp_c 0 cparasitic c=4f
xlrise_c rise_c_next rise_c vaux 0 sg13g2_inv_2
xlamp_c amp_c_next amp_c vaux 0 sg13g2_inv_1

.control
tran 2p {stop} 0 20p
set wr_singlescale
set wr_vecnames
let trig_v = v(trig_a)
let trig_b_v = v(trig_b)
let ramp_a_v = v(ramp_a)
let ramp_b_v = v(ramp_b)
let ramp_c_v = v(ramp_c)
let rise_a_v = v(rise_a)
let rise_b_v = v(rise_b)
let rise_c_v = v(rise_c)
let vl_v = v(vl)
let vinit_v = v(vinit)
let vh_v = v(vh)
let vref_v = v(vref_amp)
let vdd_v = v(vdd)
let thr_v = v(thr)
wrdata ramp.dat trig_v trig_b_v ramp_a_v ramp_b_v ramp_c_v rise_a_v rise_b_v rise_c_v vl_v vinit_v vh_v vref_v vdd_v thr_v
.endc
.end
