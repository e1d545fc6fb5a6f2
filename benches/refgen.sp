refgen testbench
.include header.spice
.include ../spice/refgen.spice
.include ../spice/comp.spice
.include ../spice/lf.spice
.option method=trap

* supply, ramped from zero in 100 ns, then a 5% step at 2 us
* vddl carries the consumers' share, so refgen's own current can be told apart
vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd} 2u {vdd} 2.01u {1.05*vdd})
vddl vdd vddl 0

xref vl vinit vh vref_amp ib_saw1 ib_saw2 ib_cp ib_rise ib_fall ib_amp ib_hi ib_lo vdd 0 refgen

* current probes
vms1 ds1 ib_saw1 0
vms2 ds2 ib_saw2 0
vmcp dcp ib_cp 0
vmri dri ib_rise 0
vmfa dfa ib_fall 0
vmam dam ib_amp 0
vmhi dhi ib_hi 0
vmlo dlo ib_lo 0

* saw bias diodes, copies of xmbias in saw
xls1 ds1 ds1 vddl vddl sg13_lv_pmos w=4.8u l=3u ng=4 ad=0.696p as=1.164p pd=5.96u ps=9.14u
xls2 ds2 ds2 vddl vddl sg13_lv_pmos w=4.8u l=3u ng=4 ad=0.696p as=1.164p pd=5.96u ps=9.14u
* pump bias diode with its series switch, copies of xmbd and xmbs in cp
xlcp dcp dcp scp vddl sg13_lv_pmos w=4u l=2u ng=4 ad=0.58p as=0.97p pd=5.16u ps=7.94u
xlcs scp 0 vddl vddl sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
* rise and fall comparator bias diodes, copies of xmb in comp
xlri dri dri vddl vddl sg13_lv_pmos w=40u l=0.3u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u
xlfa dfa dfa vddl vddl sg13_lv_pmos w=40u l=0.3u ng=20 ad=7.6p as=8.2p pd=47.6u ps=52.2u

* amp and window comparators on their taps
* the amp comparator sees a 400 MHz ramp to 0.46 vdd, as ramp1 after the slope search
* it is disconnected for the long run and reconnected for a short one at 50 points a cycle
vramp rampv 0 pulse(0 {0.46*vdd} 0 2.35n 50p 0 2.5n)
rramp rampv ramp1 100
xcw ramp1 0 cparasitic c=20f
xamp ramp1 vref_amp dam cmp_amp vddl 0 comp
xwinhi vctrl vh dhi max vddl 0 comp
xwinlo vl vctrl dlo min vddl 0 comp
xicmp cmp_amp_b cmp_amp vddl 0 sg13g2_inv_1
xim max_b max vddl 0 sg13g2_inv_1
xin min_b min vddl 0 sg13g2_inv_1

* preset path into the loop filter, a copy of the preset gate in cp
vpre pre 0 pwl(0 0 1.2u 0 1.20005u {vdd} 1.35u {vdd} 1.35005u 0 1.6u 0 1.60005u {vdd} 1.75u {vdd} 1.75005u 0)
rpre pre pre_r 100
xbpre presetd pre_r vddl 0 sg13g2_buf_1
xipre presetb presetd vddl 0 sg13g2_inv_1
xtgn vctrl presetd vinit 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xtgp vctrl presetb vinit vddl sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xlf vctrl 0 lf
* bench switch that parks vctrl at vh before the first preset and at vl before the second
vchg chg 0 pwl(0 1.5 1.15u 1.5 1.1501u 0 1.4u 0 1.4001u 1.5 1.55u 1.5 1.5501u 0)
vlev lev 0 pwl(0 {0.40*vdd} 1.38u {0.40*vdd} 1.3801u {0.08*vdd})
xsw lev chg vctrl 0 sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* impedance probe on vinit, ac only
iac 0 vinit dc 0 ac 1

.control
op
let vs = v(vdd)
set vsup = $&vs
let vl_frac = v(vl)/vs
let vinit_frac = v(vinit)/vs
let vh_frac = v(vh)/vs
let vref_amp_frac = v(vref_amp)/vs
let ib_saw1_ua = i(vms1)*1e6
let ib_saw2_ua = i(vms2)*1e6
let ib_cp_ua = i(vmcp)*1e6
let ib_rise_ua = i(vmri)*1e6
let ib_fall_ua = i(vmfa)*1e6
let ib_amp_ua = i(vmam)*1e6
let ib_hi_ua = i(vmhi)*1e6
let ib_lo_ua = i(vmlo)*1e6
let six = unitvec(6)
let six[0] = ib_saw1_ua
let six[1] = ib_saw2_ua
let six[2] = ib_cp_ua
* the comparator sinks are two units each
let six[3] = ib_rise_ua/2
let six[4] = ib_fall_ua/2
let six[5] = ib_amp_ua/2
let spread_pct = (vecmax(six) - vecmin(six))/mean(six)*100
let cp_saw_pct = (ib_cp_ua/ib_saw1_ua - 1)*100
let saw_port_v = v(ib_saw1)
let cp_port_v = v(ib_cp)
let comp_port_v = v(ib_rise)
* own supply current plus the bias currents, which flow from vdd through the consumers
let isink = i(vms1) + i(vms2) + i(vmcp) + i(vmri) + i(vmfa) + i(vmam) + i(vmhi) + i(vmlo)
let power_own_uw = -(i(vdd) + i(vddl))*vs*1e6
let power_uw = power_own_uw + isink*vs*1e6
echo "vl_frac = $&vl_frac"
echo "vinit_frac = $&vinit_frac"
echo "vh_frac = $&vh_frac"
echo "vref_amp_frac = $&vref_amp_frac"
echo "ib_saw1_ua = $&ib_saw1_ua"
echo "ib_saw2_ua = $&ib_saw2_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_rise_ua = $&ib_rise_ua"
echo "ib_fall_ua = $&ib_fall_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "ib_hi_ua = $&ib_hi_ua"
echo "ib_lo_ua = $&ib_lo_ua"
echo "mirror_spread_pct = $&spread_pct"
echo "cp_to_saw_pct = $&cp_saw_pct"
echo "saw_port_v = $&saw_port_v"
echo "cp_port_v = $&cp_port_v"
echo "comp_port_v = $&comp_port_v"
echo "power_uw = $&power_uw"
echo "power_own_uw = $&power_own_uw"

ac dec 10 1k 1g
let zmag = mag(v(vinit))
meas ac zdc find zmag at=1k
meas ac z10m find zmag at=10meg
let vinit_rout_ohm = zdc
let vinit_z10meg_ohm = z10m
echo "vinit_rout_ohm = $&vinit_rout_ohm"
echo "vinit_z10meg_ohm = $&vinit_z10meg_ohm"

alter rramp 1e12
tran 0.2n 2.8u

* start-up from the supply ramp, ib_saw1 within 2% of its settled value
meas tran ib_end find i(vms1) at=1.98u
let ib_err = abs(i(vms1)/ib_end - 1)
meas tran t_start when ib_err=0.02 fall=last from=0 to=1.98u
let startup_ns = t_start*1e9
echo "startup_ns = $&startup_ns"

* current against the 5% supply step
meas tran ib_up find i(vms1) at=2.78u
let ib_step_pct = (ib_up/ib_end - 1)*100
let ib_per_vdd = ib_step_pct/5
meas tran na_end find v(xref.na) at=1.98u
meas tran na_up find v(xref.na) at=2.78u
let iref_step_pct = (na_up/na_end - 1)*100
echo "ib_step_pct = $&ib_step_pct"
echo "ib_per_vdd = $&ib_per_vdd"
echo "iref_step_pct = $&iref_step_pct"

* preset from vh and from vl, vctrl within 2% of vinit as it was before the switch closed
meas tran v0h find v(vinit) at=1.19u
meas tran v0l find v(vinit) at=1.59u
let perrh = abs(v(vctrl)/v0h - 1)
let perrl = abs(v(vctrl)/v0l - 1)
meas tran t_hi when perrh=0.02 fall=last from=1.2u to=1.35u
meas tran t_lo when perrl=0.02 fall=last from=1.6u to=1.75u
let preset_from_vh_ns = (t_hi - 1.2u)*1e9
let preset_from_vl_ns = (t_lo - 1.6u)*1e9
echo "preset_from_vh_ns = $&preset_from_vh_ns"
echo "preset_from_vl_ns = $&preset_from_vl_ns"

* short run from the operating point, supplies held
alter rramp 100
alter @vdd[pwl] = [ 0 $vsup 1u $vsup ]
tran 50p 0.3u

* amp comparator kick on vref_amp, over 80 ramp cycles
meas tran va_max max v(vref_amp) from=0.1u to=0.3u
meas tran va_min min v(vref_amp) from=0.1u to=0.3u
meas tran va_avg avg v(vref_amp) from=0.1u to=0.3u
meas tran vdd_avg avg v(vdd) from=0.1u to=0.3u
let vref_amp_ripple_mv = (va_max - va_min)*1e3
let vref_amp_shift_mv = (va_avg - 0.42*vdd_avg)*1e3
echo "vref_amp_ripple_mv = $&vref_amp_ripple_mv"
echo "vref_amp_shift_mv = $&vref_amp_shift_mv"
.endc
.end
