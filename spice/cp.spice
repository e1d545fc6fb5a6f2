.subckt cp up upb dn dnb code0 code1 code2 code3 code4 ibias preset vinit vctrl vdd vss

* control inverters
xinvc0 codeb0 code0 vdd vss sg13g2_inv_1
xinvc1 codeb1 code1 vdd vss sg13g2_inv_1
xinvc2 codeb2 code2 vdd vss sg13g2_inv_1
xinvc3 codeb3 code3 vdd vss sg13g2_inv_1
xinvc4 codeb4 code4 vdd vss sg13g2_inv_1
xinvp presetb preset vdd vss sg13g2_inv_1

* bias diode
* four source units with their bit switch always on, so each unit carries exactly ibias/4
xmbs sbias vss vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
xmbd ibias ibias sbias vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.58p as=0.97p pd=5.16u ps=7.94u

* source array
* unit 1u/2u: under 1% current change from vl to vh, still saturated at vh at slow
* bit switch 2u per unit: under 1 mV drop, the same in every bit and in the diode
xmps0 ssrc0 codeb0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmpc0 psrc ibias ssrc0 vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmps1 ssrc1 codeb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xmpc1 psrc ibias ssrc1 vdd sg13_lv_pmos w=2u l=2u ng=2 ad=0.29p as=0.68p pd=2.58u ps=5.36u
xmps2 ssrc2 codeb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
xmpc2 psrc ibias ssrc2 vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.58p as=0.97p pd=5.16u ps=7.94u
xmps3 ssrc3 codeb3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=2.32p as=3.1p pd=18.32u ps=23.1u
xmpc3 psrc ibias ssrc3 vdd sg13_lv_pmos w=8u l=2u ng=8 ad=1.16p as=1.55p pd=10.32u ps=13.1u
xmps4 ssrc4 codeb4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 ad=4.64p as=5.42p pd=36.64u ps=41.42u
xmpc4 psrc ibias ssrc4 vdd sg13_lv_pmos w=16u l=2u ng=16 ad=2.32p as=2.71p pd=20.64u ps=23.42u

* sink array
* unit 4u/1u: weak inversion for the lowest knee, yet a bare unit still loses about 20% at
* 80 mV and 125 c, and the matching amplifier raises vbn to hold the current down to vl
* bit switch 2u per unit: the same drop in every bit and in the replica
xmnc0 nsnk vbn nsrc0 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmns0 nsrc0 code0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmnc1 nsnk vbn nsrc1 vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.16p as=2.72p pd=8.58u ps=17.36u
xmns1 nsrc1 code1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xmnc2 nsnk vbn nsrc2 vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u
xmns2 nsrc2 code2 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
xmnc3 nsnk vbn nsrc3 vss sg13_lv_nmos w=32u l=1u ng=8 ad=4.64p as=6.2p pd=34.32u ps=43.1u
xmns3 nsrc3 code3 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.32p as=3.1p pd=18.32u ps=23.1u
xmnc4 nsnk vbn nsrc4 vss sg13_lv_nmos w=64u l=1u ng=16 ad=9.28p as=10.84p pd=68.64u ps=77.42u
xmns4 nsrc4 code4 vss vss sg13_lv_nmos w=32u l=0.13u ng=16 ad=4.64p as=5.42p pd=36.64u ps=41.42u

* steering switches
* 3u: channel charge small enough for the 3 ps injection budget, the drop is copied in the replica
xmup psrc up vctrl vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmupd psrc upb dump vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdn vctrl dn nsnk vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdnd dump dnb nsnk vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

* replica branch
* four units of each array, switches scaled by 4/21 so their drop equals the main one at code 21
xmrs srep vss vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u
xmrp prep ibias srep vdd sg13_lv_pmos w=4u l=2u ng=4 ad=0.58p as=0.97p pd=5.16u ps=7.94u
xmru prep vdd vrep vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmrd vrep vdd nrep vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xmrn nrep vbn nrsrc vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u
xmrt nrsrc vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=1.94p pd=9.16u ps=13.94u

* matching amplifier
* the replica sink is its second stage, with miller compensation from vrep to vbn
* tail 2u/2u: two units, 5 ua
xmat atail ibias vdd vdd sg13_lv_pmos w=2u l=2u ng=2 ad=0.29p as=0.68p pd=2.58u ps=5.36u
* 10u/1u in own well: weak inversion, input range from vl to vh at slow
xmap amir vrep atail atail sg13_lv_pmos w=10u l=1u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.36u
xmam vbn vctrl atail atail sg13_lv_pmos w=10u l=1u ng=2 ad=1.45p as=3.4p pd=10.58u ps=21.36u
* 4u/1u: one sink unit, so the mirror sits at the sink bias and the offset stays small
xmad amir amir vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmao vbn amir vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 3 kohm and 0.1 pF: 10 to 20% overshoot on a 10 mV step of vctrl near vl at the three corners
xrz vbn zc vss rppd w=0.5u l=6u
xcc zc vrep cap_cmim w=8u l=8u

* dump buffer
* holds the node that takes the steered-off currents at vctrl, tail 8 units (20 ua)
xmbt btail ibias vdd vdd sg13_lv_pmos w=8u l=2u ng=8 ad=1.16p as=1.55p pd=10.32u ps=13.1u
xmbp bmir vctrl btail btail sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.85p pd=21.16u ps=31.94u
xmbm dump dump btail btail sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.85p pd=21.16u ps=31.94u
xmbd2 bmir bmir vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u
xmbo dump bmir vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u
* 1 pF: a 1.2 ns one-sided pulse moves the dump node by about 60 mV
xcd dump vss cap_cmim w=26u l=26u

* preset gate
* 4u: well under 1 kohm at vinit, so the source of vinit sets the settling
xmpn vctrl preset vinit vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xmpp vctrl presetb vinit vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u

.ends cp
