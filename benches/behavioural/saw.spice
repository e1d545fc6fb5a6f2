.subckt saw trig hold band code0 code1 code2 code3 code4 ibias ramp vdd vss inputs=2
rbias vdd ibias 40k
* reset pulse: trig high and its 100 ps delayed copy still low, or hold
bd td vss v={vdd}*0.5*(1+tanh(40*(v(trig)-{vdd}/2)))
rd td tdl 4k
cd tdl vss 25f
bp p vss v={vdd}*0.5*(1+tanh(40*(min(v(trig)-{vdd}/2, {vdd}/2-v(tdl)))))
+ + {vdd}*0.5*(1+tanh(40*(v(hold)-{vdd}/2)))
srst ramp vss p vss swrst
.model swrst sw(vt={vdd/2} vh=0 ron=50 roff=1e12)
bi vdd ramp i=2.5u*(1-0.5*(v(band)>{vdd/2}))*((v(code0)>{vdd/2}) + 2*(v(code1)>{vdd/2}) + 4*(v(code2)>{vdd/2})
+ + 8*(v(code3)>{vdd/2}) + 16*(v(code4)>{vdd/2}))
cramp ramp vss 250f
.ends saw
