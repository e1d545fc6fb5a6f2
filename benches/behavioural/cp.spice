.subckt cp up upb dn dnb code0 code1 code2 code3 code4 ibias preset vinit vctrl vdd vss
rbias vdd ibias 40k
bcode c vss v=2.5u*((v(code0)>{vdd/2}) + 2*(v(code1)>{vdd/2}) + 4*(v(code2)>{vdd/2})
+ + 8*(v(code3)>{vdd/2}) + 16*(v(code4)>{vdd/2}))
bsrc vdd vctrl i=v(c)*0.5*(1+tanh(40*(v(up)-{vdd}/2)))
bsnk vctrl vss i=v(c)*0.5*(1+tanh(40*(v(dn)-{vdd}/2)))
spre vinit vctrl preset vss swpre
.model swpre sw(vt={vdd/2} vh=0 ron=500 roff=1e12)
.ends cp
