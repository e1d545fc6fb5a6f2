.subckt saw trig hold band code0 code1 code2 code3 code4 ibias ramp vdd vss inputs=2

* pulse generator
* the chain sets the pulse: 138 ps at slow, 69 ps at fast, the shortest that still grounds the ramp at fast
xdelay1 late1 trig vdd vss sg13g2_inv_1
xdelay2 late2 late1 vdd vss sg13g2_inv_1
* inv_4 on a light load sharpens the falling edge of lateb, which ends the pulse
xdelay3 lateb late2 vdd vss sg13g2_inv_4

* and with hold ored in: resetb = not (trig and lateb or hold)
* 2u series pull-down into one small taper stage, so trig sees about an inv_2
xmpulsen1 stack trig vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpulsen2 resetb lateb stack vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* hold is static, minimum useful size
xmholdn resetb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 6u so the series hold device costs little on the rising edge that ends the pulse
xmholdp top hold vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.26p ad=1.26p ps=9.26u pd=9.26u
xmpulsep1 resetb trig top vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.435p ps=7.36u pd=3.58u
xmpulsep2 resetb lateb top vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.435p ps=7.36u pd=3.58u

* taper to the reset switch, fan-out about 2.5 a stage
* reset also drives the ramp-side steering switch, so the current returns to the ramp
* two stages before the reset switch opens
xmtaper1n reset resetb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtaper1p reset resetb vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.5075p ps=8.36u pd=4.08u
* drive also turns the dump switch on during reset
xmtaper2n drive reset vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.58p ps=9.36u pd=4.58u
xmtaper2p drive reset vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.26p ad=1.26p ps=9.26u pd=9.26u
* 8u/12u for the 20u reset gate
xmgaten gate drive vss vss sg13_lv_nmos w=8u l=0.13u ng=4 as=1.94p ad=1.16p ps=13.94u pd=9.16u
xmgatep gate drive vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.52p ad=1.74p ps=18.52u pd=13.74u
* gateb follows gate, so the dummy closes only after the reset switch has opened
xmgatebn gateb gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgatebp gateb gate vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code enables
xenable0 enable0b code0 vdd vss sg13g2_inv_1
xenable1 enable1b code1 vdd vss sg13g2_inv_1
xenable2 enable2b code2 vdd vss sg13g2_inv_1
xenable3 enable3b code3 vdd vss sg13g2_inv_1
xenable4 enable4b code4 vdd vss sg13g2_inv_1

* bias diode of 4.5 units (1.35u fingers), so a unit carries ibias/4.5. the ratio centres the
* searched codes between the slow and fast corners at 200 MHz, with the amp comparator as it is
* 1.2u/3u unit: 3.6 um2 for matching
xmbias ibias ibias vdd vdd sg13_lv_pmos w=5.4u l=3u ng=4 as=1.3095p ad=0.783p ps=10.04u pd=6.56u

* low band: a second diode of the same size halves the unit current. its drain stays on ibias
* and only its gate is switched, so the switch carries no current and adds no error.
xbandinv bandb band vdd vss sg13g2_inv_1
xmbandn ibias band gband vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbandp ibias bandb gband vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pulls the idle half off in the high band
xmbandoff gband band vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbias2 ibias gband vdd vdd sg13_lv_pmos w=5.4u l=3u ng=4 as=1.3095p ad=0.783p ps=10.04u pd=6.56u

* binary sources, 1 to 16 units
xmsrc0 node0 ibias vdd vdd sg13_lv_pmos w=1.2u l=3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmsrc1 node1 ibias vdd vdd sg13_lv_pmos w=2.4u l=3u ng=2 as=0.816p ad=0.348p ps=6.16u pd=2.98u
xmsrc2 node2 ibias vdd vdd sg13_lv_pmos w=4.8u l=3u ng=4 as=1.164p ad=0.696p ps=9.14u pd=5.96u
xmsrc3 node3 ibias vdd vdd sg13_lv_pmos w=9.6u l=3u ng=8 as=1.86p ad=1.392p ps=15.1u pd=11.92u
xmsrc4 node4 ibias vdd vdd sg13_lv_pmos w=19.2u l=3u ng=16 as=3.252p ad=2.784p ps=27.02u pd=23.84u

* static code switches, 0.4u a unit: about 0.1 V at the top of the ramp, inside the
* sources' saturation margin (136 mV left at slow)
xmen0 sum enable0b node0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xmen1 sum enable1b node1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmen2 sum enable2b node2 vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.544p ad=0.232p ps=4.56u pd=2.18u
xmen3 sum enable3b node3 vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.776p ad=0.464p ps=6.74u pd=4.36u
xmen4 sum enable4b node4 vdd sg13_lv_pmos w=6.4u l=0.13u ng=8 as=1.24p ad=0.928p ps=11.1u pd=8.72u

* steering pair, one for all bits, so its charge kick does not depend on the code
* 6u passes 78 uA at the top of the ramp; the well sits on sum to avoid body effect
xmtoramp ramp reset sum sum sg13_lv_pmos w=6u l=0.13u ng=3 as=1.26p ad=1.26p ps=9.26u pd=9.26u
xmtodump vss drive sum sum sg13_lv_pmos w=6u l=0.13u ng=3 as=1.26p ad=1.26p ps=9.26u pd=9.26u

* reset switch, 49 ohm at slow: 0.48 V to 1 mV within the 138 ps pulse
xmreset ramp gate vss vss sg13_lv_nmos w=20u l=0.13u ng=10 as=3.68p ad=2.9p ps=27.68u pd=22.9u
* dummy at a quarter of the reset switch, not half: its gate edge is slow, most of the
* channel charge leaves to vss, and a half-size dummy lifted the start by 20 mV
xmdummy ramp gateb ramp vss sg13_lv_nmos w=5u l=0.13u ng=3 as=1.05p ad=1.05p ps=7.927u pd=7.927u

* ramp capacitor: about 250 fF in total with two comparator inputs of about 40 fF at typical,
* which sets the loop's correction per cycle with the 2.1 pF filter
* inputs=1 for the fall ramp adds 40 fF, one comparator input
xcramp ramp vss cap_cmim w=8.9u l={9.1u+(2-inputs)*3.0u}
xwire ramp vss cparasitic c=5f
.ends
