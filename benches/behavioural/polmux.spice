.subckt polmux ck sel ck_int hold vdd vss
bsw x vss v={vdd}*0.5*(1+tanh(40*(v(ck)-{vdd}/2)*(v(sel)>{vdd}/2 ? 1 : -1)))
rdrv x ck_int 1k
cload ck_int vss 25f
bhold hold vss v=0
.ends polmux
