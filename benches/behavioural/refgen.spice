.subckt refgen vl vinit vh vref_amp ib_saw1 ib_saw2 ib_cp ib_rise ib_fall ib_amp ib_hi ib_lo vdd vss
bvl vl vss v=0.08*v(vdd)
bvinit vinit vss v=0.24*v(vdd)
bvh vh vss v=0.40*v(vdd)
bvref vref_amp vss v=0.42*v(vdd)
i1 ib_saw1 vss 10u
i2 ib_saw2 vss 10u
i3 ib_cp vss 10u
i4 ib_rise vss 10u
i5 ib_fall vss 10u
i6 ib_amp vss 10u
i7 ib_hi vss 2u
i8 ib_lo vss 2u
.ends refgen
