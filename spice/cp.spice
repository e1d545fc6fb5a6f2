.subckt cp up upb dn dnb max min miss band code0 code1 code2 code3 code4 ibias preset vinit vctrl vdd
+ vss

* control inverters
xinvc0 codeb0 code0 vdd vss sg13g2_inv_1
xinvc1 codeb1 code1 vdd vss sg13g2_inv_1
xinvc2 codeb2 code2 vdd vss sg13g2_inv_1
xinvc3 codeb3 code3 vdd vss sg13g2_inv_1
xinvc4 codeb4 code4 vdd vss sg13g2_inv_1
xinvp presetb preset vdd vss sg13g2_inv_1
xinvb bandb band vdd vss sg13g2_inv_1

* bias diode
* 4.5 source units with their bit switch always on, so each unit carries ibias/4.5, as in the
* ramps; pump and ramp on the same unit keep the correction per cycle
xmbs sbias vss vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 ad=1.305p as=2.183p pd=10.16u ps=15.44u
xmbd ibias ibias sbias vdd sg13_lv_pmos w=4.5u l=2u ng=4 ad=0.653p as=1.091p pd=5.66u ps=8.69u
* low band: as many units again behind their own switch halve the unit, as in the ramps
xmbs2 sbias2 bandb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 ad=1.305p as=2.183p pd=10.16u ps=15.44u
xmbd2 ibias ibias sbias2 vdd sg13_lv_pmos w=4.5u l=2u ng=4 ad=0.653p as=1.091p pd=5.66u ps=8.69u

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

* switch drive
* max or miss opens the up switch and min the dn switch, whatever the detector does, and the
* blocked current goes to the dump node
xgblk nblk max miss vdd vss sg13g2_nor2_2
xiblk blk nblk vdd vss sg13g2_inv_2
xinmin nmin min vdd vss sg13g2_inv_2

* up switch: nand, then an inverter
xmuan upn up uas vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmuab uas nblk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmuap upn up vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmuaq upn nblk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* strong pull-up, weak pull-down: each switch turns on fast and off slowly, so the steering
* pair overlaps high (make before break) and the source node stays put at both edges
xmuip upsw upn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmuin upsw upn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* 3u on max and on miss open the switch straight from the flags, ahead of the slow
* pull-down; they can only meet the pull-up while the nand is still switching
xmuik upsw max vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
xmuil upsw miss vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u

* up dump switch: nor, then an inverter
xmubp ubs blk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmubq upbn upb ubs vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmubn upbn upb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmubm upbn blk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmucp upbsw upbn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmucn upbsw upbn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* 2u on nblk closes the dump switch one gate after the window
xmucq upbsw nblk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* dn switch and its dump switch, copies of the up pair on min
xmdan dnn dn das vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdab das nmin vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmdap dnn dn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmdaq dnn nmin vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmdip dnsw dnn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdin dnsw dnn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmdik dnsw min vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.435p as=1.02p pd=3.58u ps=7.36u
xmdbp dbs min vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdbq dnbn dnb dbs vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdbn dnbn dnb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmdbm dnbn min vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmdcp dnbsw dnbn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdcn dnbsw dnbn vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
xmdcq dnbsw nmin vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* steering switches
* 3u: channel charge small enough for the 3 ps injection budget, the drop is copied in the replica
xmup psrc upsw vctrl vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmupd psrc upbsw dump vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdn vctrl dnsw nsnk vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmdnd dump dnbsw nsnk vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u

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
* holds the dump node at vctrl. a one-sided pulse leaves dump off by its charge over the dump
* capacitance, and the source and sink nodes give back that difference times their own
* capacitance at every switching until dump has caught up, which costs loop gain
* tail 16 units (40 ua): dump settles within about one period at 400 mhz
xmbt btail ibias vdd vdd sg13_lv_pmos w=16u l=2u ng=16 ad=2.32p as=2.71p pd=20.64u ps=23.42u
* 40u/0.5u in weak inversion for the largest gm at that current; wells on the tail
xmbp bmir vctrl btail btail sg13_lv_pmos w=40u l=0.5u ng=8 ad=5.8p as=6.8p pd=42.3u ps=50.7u
xmbm dump dump btail btail sg13_lv_pmos w=40u l=0.5u ng=8 ad=5.8p as=6.8p pd=42.3u ps=50.7u
xmbm2 bmir bmir vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u
xmbo dump bmir vss vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=3.88p pd=17.16u ps=25.94u
* 0.5 pF: smaller recovers faster but swings further, this is near the least charge given back
xcd dump vss cap_cmim w=18.3u l=18.3u

* preset gate
* 4u: well under 1 kohm at vinit, so the source of vinit sets the settling
xmpn vctrl preset vinit vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u
xmpp vctrl presetb vinit vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.36p pd=4.58u ps=9.36u

* wire loads, estimated for the arrays at about 40 um a side
xwpsrc psrc vss cparasitic c=6f
xwnsnk nsnk vss cparasitic c=6f
xwdump dump vss cparasitic c=4f
xwvbn vbn vss cparasitic c=6f
xwibias ibias vss cparasitic c=4f
xwupsw upsw vss cparasitic c=2f
xwupbsw upbsw vss cparasitic c=2f
xwdnsw dnsw vss cparasitic c=2f
xwdnbsw dnbsw vss cparasitic c=2f

.ends cp
